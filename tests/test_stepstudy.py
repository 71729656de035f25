# The step study: its variants of the block deck, ngspice's stop time, the report and its summary
from pathlib import Path

import pytest

import reportcheck
from walkchargesizer import block, kits, stepstudy
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
VALUES = {"pre_vddq": 0.9, "pre_vssq": -0.8, "ibias": 6.5}


def bench():
    return block.BENCH.read_text()


@pytest.mark.parametrize("found", stepstudy.VARIANTS[1:], ids=lambda v: v.name)
def test_every_variant_changes_the_bench(found):
    deck = stepstudy.apply(bench(), found, VALUES)
    assert deck != bench()
    for old, new in found.replaced:
        assert old not in deck.split("\n") and new in deck.split("\n")
    control = deck.index("\n.control\n")
    for line in found.added.format(**VALUES).split("\n"):
        assert 0 <= deck.index(line) < control


def test_the_bench_variant_is_the_bench():
    assert stepstudy.apply(bench(), stepstudy.variant("bench"), VALUES) == bench()


def test_fixed_rails_take_the_presets():
    deck = stepstudy.apply(bench(), stepstudy.variant("fixed_rails_ideal_bias"), VALUES)
    assert "VSTUDYP VDDQ GND 0.9" in deck and "VSTUDYN VSSQ GND -0.8" in deck
    assert "ISTUDYP VDDR IBP 6.5n" in deck
    assert "\nXQ GND FLYP FLYN VDDQ VSSQ quadrupler\n" not in deck


def test_a_deck_without_the_lines_a_variant_needs_fails():
    deck = bench().replace("XQ GND FLYP FLYN VDDQ VSSQ quadrupler", "XQ GND FLYP FLYN VDDQ VSSQ pumps")
    with pytest.raises(ToolError, match="quadrupler"):
        stepstudy.apply(deck, stepstudy.variant("fixed_rails"), VALUES)
    with pytest.raises(ToolError, match="control"):
        stepstudy.apply(bench().replace(".control", ".ctl"), stepstudy.variant("gear"), VALUES)
    with pytest.raises(ToolError, match="pre_vddq"):
        stepstudy.apply(bench(), stepstudy.variant("fixed_rails"), {"pre_vssq": -0.8})
    with pytest.raises(ToolError, match="no variant"):
        stepstudy.variant("nokit")


def test_stop_time_from_ngspice_message():
    said = 'Timestep too small; time = 0.0977099, timestep = 2.5e-16: trouble with node "in"'
    assert stepstudy.stop_time(said) == pytest.approx(0.0977099)
    for bad in ("Timestep too small; timestep = 2.5e-16", "Timestep too small; time = nan, timestep", None):
        with pytest.raises(ToolError):
            stepstudy.stop_time(bad)


def rows():
    found = []
    for name, end, cpu in (("bench", 0.03, None), ("gear", 0.05, None), ("fixed_rails", 1.0, 8.0)):
        for corner, stop in (("tt", end), ("ss_cold", end * 2)):
            finished = cpu is not None
            found.append({"variant": name, "attempt": stepstudy.variant(name).attempt, "corner": corner,
                          "run": "loaded", "finished": finished, "said": None if finished else "Timestep too small",
                          "end_s": stop if not finished else 1.0, "cpu_s": cpu * (2 if corner == "tt" else 1) if cpu else None,
                          "cycles": 8})
    return found


def write(tmp_path, found):
    path = tmp_path / "stepstudy.txt"
    stepstudy.write_report(path, kits.kit("ihp-sg13g2"), "build/sg13g2/sizes.json", found, "2026-12-25")
    return path


def test_report_reads_back_and_sums_up(tmp_path):
    kit, read = stepstudy.read_report(write(tmp_path, rows()))
    assert kit == "sg13g2" and len(read) == 6
    assert read[("fixed_rails", "tt", "loaded")]["cpu_cycle_s"] == 2.0
    assert read[("gear", "tt", "loaded")]["cpu_s"] is None
    found = stepstudy.summary(read)
    # The earliest stop and the dearest cycle whichever corner comes first
    assert found["bench"] == {"attempt": "none", "ended": 0, "runs": 2, "first_stop_s": 0.03, "cpu_cycle_s": None}
    assert found["fixed_rails"]["ended"] == 2 and found["fixed_rails"]["cpu_cycle_s"] == 2.0
    swapped = list(reversed(rows()))
    assert stepstudy.summary(stepstudy.read_report(write(tmp_path, swapped))[1]) == found


def test_garbled_or_missing_report_fails(tmp_path):
    text = write(tmp_path, rows()).read_text()
    reportcheck.refuses(stepstudy.read_report, tmp_path, {
        "end line": text.replace("\nend\n", "\n"), "number": text.replace(" 0.0300 ", " 0.03x0 ", 1),
        "finished word": text.replace(" yes ", " maybe ", 1)}, "stepstudy")


def test_committed_report_holds_every_variant():
    kit, read = stepstudy.read_report(ROOT / "reports" / "stepstudy_sg13g2.txt")
    assert kit == "sg13g2"
    found = stepstudy.summary(read)
    assert set(found) == {v.name for v in stepstudy.VARIANTS}
    assert all(entry["runs"] == 6 for entry in found.values())
