# The simulator's stop on SG13G2 at the bench's own step
from pathlib import Path

import pytest

from walkchargesizer import kits, ngspice, runend, stepstudy, transient
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent

DECK = ROOT / "tests" / "cases" / "sg13g2_stop.sp"
STOP_S = 0.12


def deck(tmax):
    kit = kits.kit("ihp-sg13g2")
    corner = transient.corners(kit)["ss_cold"]
    title, _, body = DECK.read_text().partition("\n")
    text = "\n".join([title, *kit.corner_models(corner), f".temp {corner['temp']}", body])
    return text.replace("{stop}", f"{STOP_S:g}").replace("{tmax}", tmax), kit


def test_deck_names_its_step_and_stop():
    text = DECK.read_text()
    assert "{tmax}" in text and "{stop}" in text
    assert "run_end_s" in text


def test_ngspice_stops_the_deck_at_200_us(tmp_path):
    # ngspice 45 with the kit's PSP 103 stops this deck about 0.098 s in; a change of ngspice or of
    # the kit that lets it end is noticed here
    text, kit = deck("200u")
    with pytest.raises(ToolError, match="Timestep too small") as stopped:
        ngspice.run(text, tmp_path / "run", kit.spiceinit(), kit.environment())
    print(stopped.value)
    said = runend.stop_message((tmp_path / "run" / "run.log").read_text())
    assert 0.05 < stepstudy.stop_time(said) < STOP_S
