# Limiter study: the corpus, its fault copies, its report, and the copy that the build makes
import math
from pathlib import Path

import pytest

import reportcheck
from walkchargesizer import corpus, kits, spec
from walkchargesizer.errors import ToolError, read_json

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sg13g2"
KIT = kits.kit("ihp-sg13g2")
LEAST_RUNS = 60


@pytest.fixture(scope="module")
def runs():
    limits = spec.load(ROOT / "signoff" / "rectifier_sg13g2.limits.toml")
    sizes = read_json(BUILD / "sizes.json", "sizes file", "sizes")
    return corpus.runs(KIT, limits, sizes, BUILD)


def test_corpus_holds_every_group(runs):
    groups = {}
    for group, _, _ in runs:
        groups[group] = groups.get(group, 0) + 1
    print(f"corpus: {len(runs)} runs, {groups}")
    assert len(runs) >= LEAST_RUNS
    assert groups == {"block": 12, "crossing": 16, "cellsupply": 12, "pause": 3, "comp1_swapped": 6,
                      "tail_wide": 6, "switch_tenth": 6}


def test_fault_copies_change_one_line_and_leave_the_build(runs):
    comp1 = (BUILD / "netlists" / "comp1.spice").read_text()
    tail = (BUILD / "corpus" / "faults" / "tail_wide" / "comp1.spice").read_text()
    changed = [(old, new) for old, new in zip(comp1.splitlines(), tail.splitlines()) if old != new]
    assert len(changed) == 1 and changed[0][0].startswith("XMNT ")
    print(f"tail_wide: {changed[0][0]} -> {changed[0][1]}")
    switch = (BUILD / "corpus" / "faults" / "switch_tenth" / "switch_p.spice").read_text()
    assert "w=4.00u" in switch and "w=40.0u" in (BUILD / "netlists" / "switch_p.spice").read_text()
    swapped = runs[("comp1_swapped", "open_load", "tt")][0]
    assert "\nX1 VOUTP IN GP " in swapped and "\nX1 IN VOUTP " not in swapped
    assert "\nX1 IN VOUTP GP " in runs[("block", "open_load", "tt")][0]


def test_fault_line_must_be_there_once():
    with pytest.raises(ToolError, match="0 times"):
        corpus.change_once("XMN1 a b c d m w=1u\n", r"^XMNT ", lambda found: "", "comp1.spice")
    with pytest.raises(ToolError, match="2 times"):
        corpus.change_once("XMNT a\nXMNT b\n", r"^XMNT ", lambda found: "XMNX ", "comp1.spice")
    assert corpus.change_once("XMNT TAIL IBIAS VSSC VSSQ m w=2.0u l=1u\n", corpus.FAULTS[1].pattern,
                              corpus.FAULTS[1].change, "comp1.spice") == "XMNT TAIL IBIAS VSSC VSSQ m w=20.0u l=1u\n"


def test_crossing_takes_the_passives_of_its_side(runs):
    deck = runs[("crossing", "loaded", "sf_85_low")][0]
    assert "mos_sf" in deck and "res_bcs" in deck and ".temp 85" in deck
    deck = runs[("crossing", "open_load", "ss_-20_low")][0]
    assert "mos_ss" in deck and "res_bcs" in deck and ".temp -20" in deck


def test_options_go_under_the_title():
    assert corpus.with_options("* title\nV1 a 0 1\n", "itl4=200") == "* title\n.option itl4=200\nV1 a 0 1\n"
    assert corpus.with_options("* title\nV1 a 0 1\n", "") == "* title\nV1 a 0 1\n"


def test_read_run_of_a_stopped_and_a_finished_log():
    stopped = corpus.read_run('doAnalyses: TRAN:  Timestep too small; time = 1.04171e-08, timestep = 2.5e-16: '
                              'trouble with node "vflyn#branch"\nrun_end_s = 1.041712e-08\n', 1.0, "run.log")
    assert not stopped["finished"] and stopped["end_s"] == pytest.approx(1.04171e-08)
    finished = corpus.read_run("run_end_s = 1.000000e+00\ndeviation_mv = 1.5e+01\n", 1.0, "run.log")
    assert finished["finished"] and finished["deviation_mv"] == 15.0 and finished["supply_na"] is None
    with pytest.raises(ToolError):
        corpus.read_run("run_end_s = 5.000000e-01\n", 1.0, "run.log")


def rows():
    found = []
    for candidate, stops in (("limitlog", 1), ("limitlog_itl4", 0), ("limitlog_raw_start", 0)):
        for index in range(3):
            finished = index >= stops
            found.append({"candidate": candidate, "key": ("block", "open_load", f"c{index}"), "finished": finished,
                          "end_s": 1.0 if finished else 1.04e-8, "cpu_s": 10.0 + index if finished else math.nan,
                          "deviation_mv": 15.0 if finished else None, "supply_na": 80.0 if finished else None,
                          "said": None if finished else "Timestep too small; time = 1.04e-08"})
    return found


def write(tmp_path, found):
    path = tmp_path / "corpus.txt"
    corpus.write_report(path, KIT, BUILD, found, {c.name: c.name * 2 for c in KIT.limiters}, "2026-12-25")
    return path


def test_report_reads_back(tmp_path):
    kit, chosen, digest, read = corpus.read_report(write(tmp_path, rows()))
    assert kit == "sg13g2" and chosen == "limitlog_raw_start" and digest == "limitlog_raw_startlimitlog_raw_start"
    assert read[("limitlog", "block", "open_load", "c0")]["finished"] == "no"
    assert read[("limitlog", "block", "open_load", "c1")]["cpu_s"] == 11.0
    text = (tmp_path / "corpus.txt").read_text()
    assert "# limitlog: 2 of 3 runs ended" in text and "# limitlog_raw_start: 3 of 3 runs ended" in text


def test_summary_counts_in_either_order():
    found = rows()
    assert sorted(corpus.summary(found)) == sorted(corpus.summary(found[::-1]))
    assert dict((name, ended) for name, _, ended, _ in corpus.summary(found))["limitlog"] == 2


def test_garbled_or_missing_report_fails(tmp_path):
    text = write(tmp_path, rows()).read_text()
    for part in ("\nruns 9\n", " yes ", "\ndigest ", " 1 10.0 "):
        assert part in text, part
    reportcheck.refuses(corpus.read_report, tmp_path, {
        "cut short": text.replace("\nend\n", "\n"),
        "count": text.replace("\nruns 9\n", "\nruns 10\n"),
        "finished word": text.replace(" yes ", " maybe ", 1),
        "digest": text.replace("\ndigest ", "\nhash "),
        "ended with no time": text.replace(" 1 10.0 ", " 1 - ", 1)}, "corpus")


def test_committed_study_ended_every_run_of_the_built_copy():
    # The copy that the build makes must be the candidate that ended every run of the corpus
    kit, chosen, digest, read = corpus.read_report(ROOT / "reports" / "corpus_sg13g2.txt")
    assert kit == "sg13g2" and chosen == corpus.chosen(KIT).name
    assert digest == KIT.model_digest(BUILD), "the limiter changed since make corpus KIT=sg13g2: run it again"
    mine = {key: row for key, row in read.items() if key[0] == chosen}
    print(f"corpus: {chosen} ended {sum(row['finished'] == 'yes' for row in mine.values())} of {len(mine)} runs")
    assert len(mine) >= LEAST_RUNS
    assert all(row["finished"] == "yes" for row in mine.values())
