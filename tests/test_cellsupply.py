# Each cell's supply current over the input range: the peaks, the share, the report and the committed reports
import json
from pathlib import Path

import pytest

import reportcheck
from walkchargesizer import cellsupply, kits, predict, spec
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
TAGS = ("sky130", "sg13g2")


def test_peaks_step_from_the_low_peaks_to_the_largest_input():
    assert cellsupply.peaks(0.7, 1.58) == [0.4, 0.55, 0.7, 1.0, 1.3, 1.58]
    assert cellsupply.peaks(0.7, 0.88) == [0.4, 0.55, 0.7, 0.88]
    assert cellsupply.peaks(0.7, 0.7) == [0.4, 0.55, 0.7]


@pytest.mark.parametrize("comp1, comp2, beyond", [
    (100.0, 120.1, True), (120.1, 100.0, False), (100.0, 79.9, True), (79.9, 100.0, True),
    (100.0, 119.9, False), (100.0, 80.1, False)])
def test_share_is_held_to_a_fifth_of_comp1_in_both_senses(comp1, comp2, beyond):
    # Unequal currents in both orders: the share is taken of comp1's current, which follows the reference
    assert (cellsupply.share(comp1, comp2) > cellsupply.SHARE) == beyond


def test_share_of_no_current_fails():
    with pytest.raises(ToolError, match="comp1 draws"):
        cellsupply.share(0.0, 30.0)


def rows(changes=None):
    found = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        for peak in (0.4, 0.55, 0.7, 0.88):
            figures = {"reference_na": 26.0, "comp1_na": 26.5, "comp2_na": 26.3, "change_mv": 0.01}
            figures.update((changes or {}).get((corner, peak), {}))
            finished = figures.pop("finished", True)
            found.append(reportcheck.run_row(figures, finished, 600.0, 0.34, corner=corner, peak_v=peak))
    return found


def write(tmp_path, found):
    path = tmp_path / "cellsupply.txt"
    cellsupply.write_report(path, kits.kit("ihp-sg13g2"), "build/sg13g2/sizes.json", "1e-06", found, "2026-12-25")
    return path


def test_report_reads_back_with_its_sums_and_shares(tmp_path):
    kit, read = cellsupply.read_report(write(tmp_path, rows()))
    assert kit == "sg13g2" and len(read) == 12
    row = read[("ff_hot", 0.88)]
    assert row["sum_na"] == pytest.approx(78.8)
    assert row["comp2_share"] == pytest.approx(0.2 / 26.5, abs=1e-3)
    assert cellsupply.misses(read, 0.88) == []


def test_misses_name_the_share_the_sum_at_the_largest_input_and_a_stopped_run(tmp_path):
    changes = {("tt", 0.7): {"comp2_na": 31.9},
               ("ff_hot", 0.88): {"reference_na": 70.0, "comp1_na": 65.0, "comp2_na": 65.1},
               ("ff_hot", 0.7): {"reference_na": 70.0, "comp1_na": 65.0, "comp2_na": 65.1},
               ("ss_cold", 0.55): {"finished": False}}
    kit, read = cellsupply.read_report(write(tmp_path, rows(changes)))
    found = cellsupply.misses(read, 0.88)
    assert [(corner, peak) for corner, peak, _ in found] == [("ff_hot", 0.88), ("ss_cold", 0.55), ("tt", 0.7)]
    assert "200.1 nA in sum" in found[0][2]
    assert "20% apart" in found[2][2]


def test_a_comp1_that_draws_nothing_leaves_no_share_and_a_miss(tmp_path):
    kit, read = cellsupply.read_report(write(tmp_path, rows({("tt", 0.4): {"comp1_na": 0.0, "comp2_na": 0.2}})))
    assert read[("tt", 0.4)]["comp2_share"] is None
    assert cellsupply.misses(read, 0.88) == [("tt", 0.4, "comp1 draws no current, comp2 0.2 nA")]


def test_garbled_short_or_missing_report_fails(tmp_path):
    text = write(tmp_path, rows()).read_text()
    broken = {
        "no end": text.replace("\nend\n", "\n"),
        "a garbled figure": text.replace(" 26.3 ", " 26.x ", 1),
        "a missing run": "\n".join(line for line in text.splitlines() if not line.startswith("ss_cold 0.7 ")) + "\n",
        "an unread line": text.replace("\nend\n", "\nsomething else\nend\n"),
    }
    reportcheck.refuses(cellsupply.read_report, tmp_path, broken, "cellsupply")


def test_report_must_hold_every_run(tmp_path):
    _, read = cellsupply.read_report(write(tmp_path, rows()[:-1]))
    with pytest.raises(ToolError, match="ff_hot 0.88"):
        cellsupply.check_runs(read, ("tt", "ss_cold", "ff_hot"), (0.4, 0.55, 0.7, 0.88))


def test_block_output_without_a_cell_figure_fails():
    text = "reference_na = 26.0\ncomp1_na = 26.5\nchange_mv = 0.01\n"
    with pytest.raises(ToolError, match="comp2_na"):
        cellsupply.read_cells(text, "run.log")


def committed(tag):
    kit = kits.kit("ihp-sg13g2" if tag == "sg13g2" else tag)
    limits = spec.load(ROOT / "signoff" / f"rectifier_{tag}.limits.toml")
    sizes = json.loads((ROOT / "build" / tag / "sizes.json").read_text())
    name, read = cellsupply.read_report(ROOT / "reports" / f"cellsupply_{tag}.txt")
    assert name == kit.tag
    levels = cellsupply.peaks(limits.vdd("tt"), sizes["ratings"]["largest_input_v"])
    cellsupply.check_runs(read, tuple(limits.corners), levels)
    return sizes, read, levels


@pytest.mark.parametrize("tag", TAGS)
def test_committed_report_holds_comp2_to_comp1_or_lists_each_miss(tag):
    # The last committed make cellsupply report: every corner at every peak, and each run that
    # stopped, passes the share or passes 200 nA at the largest input named in a miss: row
    sizes, read, levels = committed(tag)
    found = cellsupply.misses(read, levels[-1])
    for corner, peak, what in found:
        print(f"{tag} {corner} at {peak:g} V: {what}")
    listed = predict.listed_rows((ROOT / "signoff" / "pending").read_text(), f"miss:{tag}:cellsupply")
    reason = " ".join(listed.values())
    unlisted = [f"{corner} {peak:g}" for corner, peak, _ in found if f"{corner} {peak:g}" not in reason]
    assert not unlisted, f"runs of reports/cellsupply_{tag}.txt miss and are not in signoff/pending: {unlisted}"
    if not found:
        assert not listed, f"signoff/pending lists {', '.join(listed)}, but every run of {tag} now passes"


@pytest.mark.parametrize("tag", TAGS)
def test_committed_comp2_current_against_its_four_units(tag):
    # At open load the switch is open, and comp2 draws one unit each through MPB, MPT, MPC and the
    # load diode; its bias input comes from the reference's own supply
    sizes, read, _ = committed(tag)
    units = 4 * sizes["comp2"]["bias"]["ibias_na_by_corner"]["tt"]
    measured = read[("tt", 0.7)]["comp2_na"]
    print(f"{tag}: comp2 draws {measured:.1f} nA at tt and 0.7 V, four units are {units:.1f} nA")
    assert measured == pytest.approx(units, rel=0.25)
