# The simulator's stop on SG13G2 at the bench's own step, and the model that ends it
from pathlib import Path

import pytest

from walkchargesizer import kits, ngspice, runend, transient
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sg13g2"

DECK = ROOT / "tests" / "cases" / "sg13g2_stop.sp"
STOP_S = 0.12


def deck(tmax):
    kit = kits.kit("ihp-sg13g2")
    corner = transient.corners(kit)["ss_cold"]
    title, _, body = DECK.read_text().partition("\n")
    text = "\n".join([title, *kit.corner_models(corner), f".temp {corner['temp']}", body])
    return text.replace("{stop}", f"{STOP_S:g}").replace("{tmax}", tmax), kit


def signoff_form(kit):
    """A start-up file of the form that signoff writes for a deck bench: the kit's compiled models,
    then the libraries that the configuration adds, here the limited copy."""
    osdi = sorted((kits.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    copy = BUILD / "model" / kit.limited.library
    assert copy.is_file(), "run make model KIT=sg13g2 first"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi),
                      f"osdi '{copy.resolve()}'"]) + "\n"


def stopped_at(folder):
    said = runend.stop_message((folder / "run.log").read_text())
    return runend.stop_time(said)


def test_deck_names_its_step_and_stop():
    text = DECK.read_text()
    assert "{tmax}" in text and "{stop}" in text
    assert "run_end_s" in text


def test_kit_model_stops_the_deck_at_200_us(tmp_path):
    # ngspice 45 with the kit's PSP 103 stops this deck about 0.098 s in; a change of ngspice or of
    # the kit that lets it end is noticed here
    text, kit = deck("200u")
    with pytest.raises(ToolError, match="Timestep too small") as stopped:
        ngspice.run(text, tmp_path / "run", kit.spiceinit(), kit.environment())
    print(stopped.value)
    assert 0.05 < stopped_at(tmp_path / "run") < STOP_S


def test_limited_model_ends_the_deck_at_200_us(tmp_path):
    text, kit = deck("200u")
    said, cpu = ngspice.run(text, tmp_path / "run", kit.transient_spiceinit(BUILD), kit.environment())
    print(f"ended at {runend.check(said, STOP_S):g} s, {cpu:.1f} s of CPU")
    assert kits.limiting.MARKER in said


def test_copy_appended_after_the_kit_models_is_not_loaded(tmp_path):
    # ngspice takes the first library that defines PSP103VA and ignores the copy after it, so a
    # start-up file of signoff's form runs the kit's model and stops (design review entry 60)
    text, kit = deck("200u")
    with pytest.raises(ToolError, match="Timestep too small"):
        ngspice.run(text, tmp_path / "run", signoff_form(kit), kit.environment())
    assert 0.05 < stopped_at(tmp_path / "run") < STOP_S
