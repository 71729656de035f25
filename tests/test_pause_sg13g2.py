# SG13G2 pause bench: the reader of its report
from pathlib import Path

import reportcheck
from walkchargesizer import cellbench, kits, pauserun

LEVELS = (0.7, 0.88)
SIZES = Path(__file__).resolve().parent.parent / "build" / "sg13g2" / "sizes.json"


def report_rows():
    figures = dict(zip(pauserun.FIGURES, (15.5, 53.0, 76.8, 110.4, 25.3, 33.0)))
    return {"tt": {"finished": True, "said": None, "cpu_s": 300.0, "figures": figures},
            "ss_cold": {"finished": False, "said": "Timestep too small; time = 2.028", "cpu_s": float("nan"),
                        "figures": {}},
            "ff_hot": {"finished": True, "said": None, "cpu_s": 310.0, "figures": dict(figures, drain_negative_b=210.0)}}


def test_report_reads_back_and_judges(tmp_path):
    path = tmp_path / "pause.txt"
    pauserun.write_report(path, kits.kit("ihp-sg13g2"), SIZES, 2e-4, report_rows(), "2026-12-25")
    kit, rows = pauserun.read_report(path)
    assert kit == "sg13g2" and not rows["ss_cold"]["finished"] and rows["tt"]["figures"]["restart_b"] == 33.0
    finished = {corner: row["figures"] for corner, row in rows.items() if row["finished"]}
    assert cellbench.pause_failures(finished, LEVELS) == ["ff_hot at 0.88 V: drain 210.0 nA, more than 200 nA"]


def test_garbled_or_short_report_fails(tmp_path):
    path = tmp_path / "pause.txt"
    pauserun.write_report(path, kits.kit("ihp-sg13g2"), SIZES, 2e-4, report_rows(), "2026-12-25")
    text = path.read_text()
    reportcheck.refuses(pauserun.read_report, tmp_path, {
        "end line": text.replace("\nend\n", "\n"), "number": text.replace("110.40", "11x.40"),
        "finished word": text.replace(" yes ", " maybe ", 1), "count": text.replace("corners 3", "corners 4"),
        "missing figure": text.replace("25.30", "-", 1)}, "pause")
