# SG13G2 pause bench: its last committed report, and the report's reader
from pathlib import Path

import pytest

from walkchargesizer import cellbench, kits, pauserun
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "pause_sg13g2.txt"
LEVELS = (0.7, 0.88)


def listed():
    text = (ROOT / "signoff" / "pending").read_text()
    return [line for line in text.splitlines() if line.split()[:1] == ["miss:sg13g2:pause"]]


def test_sg13g2_pause_report():
    # The bench runs outside CI (make pause KIT=sg13g2), since at the kit's step bound its three
    # corners take hours of CPU. Every corner must finish and meet both rows, or the stop must be
    # listed; a listed miss under which every corner passes must be removed
    if not REPORT.is_file():
        # No run at the kit's step bound yet: that is the listed miss, and nothing else may stand for it
        assert listed() and "not run" in listed()[0], f"no {REPORT} and no miss:sg13g2:pause row that says so"
        return
    kit, rows = pauserun.read_report(REPORT)
    assert kit == "sg13g2" and sorted(rows) == ["ff_hot", "ss_cold", "tt"]
    stopped = [corner for corner, row in rows.items() if not row["finished"]]
    finished = {corner: row["figures"] for corner, row in rows.items() if row["finished"]}
    failures = cellbench.pause_failures(finished, LEVELS)
    if stopped or failures:
        assert listed(), f"the SG13G2 pause bench fails ({stopped or failures}) and no miss:sg13g2:pause lists it"
        return
    assert not listed(), "the SG13G2 pause bench meets its rows, so miss:sg13g2:pause must go"


def report_rows():
    figures = dict(zip(pauserun.FIGURES, (15.5, 53.0, 76.8, 110.4, 25.3, 33.0)))
    return {"tt": {"finished": True, "said": None, "cpu_s": 300.0, "figures": figures},
            "ss_cold": {"finished": False, "said": "Timestep too small; time = 2.028", "cpu_s": float("nan"),
                        "figures": {}},
            "ff_hot": {"finished": True, "said": None, "cpu_s": 310.0, "figures": dict(figures, drain_negative_b=210.0)}}


def test_report_reads_back_and_judges(tmp_path):
    path = tmp_path / "pause.txt"
    pauserun.write_report(path, kits.kit("ihp-sg13g2"), "sizes.json", 1e-6, report_rows(), "2026-12-25")
    kit, rows = pauserun.read_report(path)
    assert kit == "sg13g2" and not rows["ss_cold"]["finished"] and rows["tt"]["figures"]["restart_b"] == 33.0
    finished = {corner: row["figures"] for corner, row in rows.items() if row["finished"]}
    assert cellbench.pause_failures(finished, LEVELS) == ["ff_hot at 0.88 V: drain 210.0 nA, more than 200 nA"]


def test_garbled_or_short_report_fails(tmp_path):
    path = tmp_path / "pause.txt"
    pauserun.write_report(path, kits.kit("ihp-sg13g2"), "sizes.json", 1e-6, report_rows(), "2026-12-25")
    text = path.read_text()
    for bad in (text.replace("\nend\n", "\n"), text.replace("110.40", "11x.40"),
                text.replace(" yes ", " maybe ", 1), text.replace("corners 3", "corners 4"),
                text.replace("25.30", "-", 1)):
        path.write_text(bad)
        with pytest.raises(ToolError):
            pauserun.read_report(path)
    with pytest.raises(ToolError, match="no pause report"):
        pauserun.read_report(tmp_path / "missing.txt")
