# Transients that end before their stop time
from pathlib import Path

import pytest

from walkchargesizer import block, cellbench, ngspice, pumps, rating, runend
from walkchargesizer.errors import ToolError

CASES = Path(__file__).resolve().parent / "cases"
# ngspice's log of an SG13G2 block run, open load at tt from preset rails with 200 us steps, which
# ngspice gave up after 28 ms of its 1 s (make block KIT=sg13g2 before the step bound, design review
# entry 49)
STOPPED = (CASES / "block_stopped_sg13g2.txt").read_text()
MESSAGE = 'Timestep too small; time = 0.0277718, timestep = 2.5e-16: trouble with node "in"'


def test_stopped_log_fails_with_ngspice_message():
    assert runend.stop_message(STOPPED) == MESSAGE
    with pytest.raises(ToolError) as raised:
        runend.check(STOPPED, 1.0)
    assert MESSAGE in str(raised.value)


def test_every_reader_refuses_the_stopped_log():
    # Each transient that the project reads goes through the same check
    readers = [
        lambda: block.read_run(STOPPED, block.RUNS[0]),
        lambda: cellbench.read_figures("pause", STOPPED, "run.log"),
        lambda: pumps.read_figures(STOPPED, Path("run")),
        lambda: rating.read_run(STOPPED, []),
    ]
    for read in readers:
        with pytest.raises(ToolError, match="Timestep too small"):
            read()


def test_finished_run_passes():
    assert runend.check("run_end_s = 1.000000e+00\n", 1.0) == pytest.approx(1.0)
    assert runend.check("run_end_s = 3.000000e+00\n", 3.0) == pytest.approx(3.0)


def test_end_just_short_of_the_stop_fails():
    runend.check("run_end_s = 2.999975e+00\n", 3.0)
    with pytest.raises(ToolError, match="not at its stop time"):
        runend.check("run_end_s = 2.999960e+00\n", 3.0)
    with pytest.raises(ToolError, match="not at its stop time"):
        runend.check("run_end_s = 2.777180e-02\n", 1.0)


def test_missing_repeated_or_garbled_end_fails():
    with pytest.raises(ToolError, match="0 times"):
        runend.check("deviation_mv = 17.9\n", 1.0)
    with pytest.raises(ToolError, match="2 times"):
        runend.check("run_end_s = 1.0\nrun_end_s = 1.0\n", 1.0)
    for garbled in ("nan", "1.0.0", "", "inf"):
        with pytest.raises(ToolError, match="not a number"):
            runend.check(f"run_end_s = {garbled}\n", 1.0)


def test_stop_message_wins_over_a_printed_end():
    # ngspice prints the end of the data it kept, so a stopped run must fail on its message alone
    with pytest.raises(ToolError, match="Timestep too small"):
        runend.check(STOPPED + "run_end_s = 1.000000e+00\n", 1.0)


def test_run_many_keeps_only_a_stopped_run(tmp_path, monkeypatch):
    # A run that ngspice stopped is kept for the report; one that failed otherwise still raises
    def failing(deck, folder, spiceinit, env=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(deck)
        raise ToolError("ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run", failing)
    decks = {"stopped": (STOPPED, tmp_path / "a"), "broken": ("Error: unknown subckt\n", tmp_path / "b")}
    text, cpu = ngspice.run_many({"stopped": decks["stopped"]}, "", workers=1, keep_stopped=True)["stopped"]
    assert MESSAGE in text and cpu != cpu
    with pytest.raises(ToolError):
        ngspice.run_many({"stopped": decks["stopped"]}, "", workers=1)
    with pytest.raises(ToolError):
        ngspice.run_many({"broken": decks["broken"]}, "", workers=1, keep_stopped=True)


def test_stop_time_from_ngspice_message():
    said = 'Timestep too small; time = 0.0977099, timestep = 2.5e-16: trouble with node "in"'
    assert runend.stop_time(said) == pytest.approx(0.0977099)
    for bad in ("Timestep too small; timestep = 2.5e-16", "Timestep too small; time = nan, timestep", None):
        with pytest.raises(ToolError):
            runend.stop_time(bad)
