# The limited model against the kit's own on the preset block runs: the judge and the report
from pathlib import Path

import pytest

import reportcheck
from walkchargesizer import kits, modelcheck
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
KIT = kits.kit("ihp-sg13g2")
BASE = {"deviation_mv": 15.0, "output_v": 1.2, "supply_na": 100.0, "efficiency_pct": 90.0}


def shifted(**change):
    figures = dict(BASE)
    figures["deviation_mv"] += change.get("deviation_mv", 0.0)
    figures["output_v"] += change.get("output_mv", 0.0) / 1000
    figures["supply_na"] *= 1 + change.get("supply_share", 0.0)
    figures["efficiency_pct"] += change.get("efficiency_points", 0.0)
    return figures


@pytest.mark.parametrize("name", sorted(modelcheck.TOLERANCES))
def test_each_tolerance_just_inside_and_just_past(name):
    limit = modelcheck.TOLERANCES[name]
    print(f"modelcheck: {name} at 0.99 and 1.01 of {limit:g}, both senses")
    for sign in (1, -1):
        inside = modelcheck.differences(BASE, shifted(**{name: sign * 0.99 * limit}))
        assert modelcheck.misses(inside) == []
        past = modelcheck.differences(BASE, shifted(**{name: sign * 1.01 * limit}))
        assert [miss.split()[0] for miss in modelcheck.misses(past)] == [name]


def test_differences_take_the_copy_less_the_kit_model():
    # A second computation at one point: 16.5 - 15.0 mV, (1.2035 - 1.2) V in mV, 98 / 100 - 1, 90.2 - 90.0
    copy = {"deviation_mv": 16.5, "output_v": 1.2035, "supply_na": 98.0, "efficiency_pct": 90.2}
    found = modelcheck.differences(BASE, copy)
    assert found["deviation_mv"] == pytest.approx(1.5)
    assert found["output_mv"] == pytest.approx(3.5)
    assert found["supply_share"] == pytest.approx(-0.02)
    assert found["efficiency_points"] == pytest.approx(0.2)
    assert modelcheck.differences(copy, BASE)["deviation_mv"] == pytest.approx(-1.5)


def test_open_load_runs_have_no_efficiency_and_a_lone_one_fails():
    open_load = {name: value for name, value in BASE.items() if name != "efficiency_pct"}
    assert "efficiency_points" not in modelcheck.differences(open_load, open_load)
    with pytest.raises(ToolError, match="efficiency"):
        modelcheck.differences(open_load, BASE)
    with pytest.raises(ToolError, match="finite"):
        modelcheck.differences(BASE, dict(BASE, deviation_mv=float("nan")))
    with pytest.raises(ToolError, match="share"):
        modelcheck.differences(dict(BASE, supply_na=0.0), BASE)


def rows():
    found = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        for model, tmax, figures in (("kit", "1e-06", BASE), ("copy", "0.0002", shifted(deviation_mv=0.4))):
            found[(corner, "open_load", model)] = dict(figures, tmax=tmax, cpu_cycle_s=1.0)
    return found


def test_judge_needs_both_models_of_every_run():
    verdicts = modelcheck.judge(rows())
    assert verdicts == {(corner, "open_load"): [] for corner in ("ff_hot", "ss_cold", "tt")}
    lone = rows()
    del lone[("tt", "open_load", "kit")]
    with pytest.raises(ToolError, match="copy only"):
        modelcheck.judge(lone)


def test_report_reads_back_and_refuses_garbled_ones(tmp_path):
    path = tmp_path / "modelcheck.txt"
    modelcheck.write_report(path, KIT, ROOT / "build" / "sg13g2" / "sizes.json", "abc123", rows(), "2026-12-25")
    kit, commit, read = modelcheck.read_report(path)
    assert kit == "sg13g2" and commit == "abc123" and len(read) == 6
    assert read[("tt", "open_load", "copy")]["deviation_mv"] == pytest.approx(15.4)
    text = path.read_text()
    reportcheck.refuses(modelcheck.read_report, tmp_path, {
        "cut short": text.replace("\nend\n", "\n"),
        "commit": text.replace("\ncommit ", "\nhash "),
        "figure": text.replace(" 15.40 ", " x ", 1)}, "modelcheck")


def test_committed_comparison_is_within_every_tolerance():
    kit, commit, read = modelcheck.read_report(ROOT / "reports" / "modelcheck_sg13g2.txt")
    print(f"modelcheck: the committed comparison ran at {commit}")
    assert kit == "sg13g2" and len(read) == 12
    assert all(missed == [] for missed in modelcheck.judge(read).values())
