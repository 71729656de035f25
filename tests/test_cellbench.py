# Cell benches: reading their figures, the pause rows, and signoff's command bench
import os
import subprocess
import sys
from pathlib import Path

import pytest

from walkchargesizer import cellbench, predict
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.7, 1.58)

PAUSE_TEXT = """drain_positive_a = 15.5
drain_negative_a = 53.0
drain_positive_b = 76.8
drain_negative_b = 110.4
restart_a = 25.3
restart_b = 33.0
vddq_rest_a = 0.534
vssq_rest_a = -0.312
vddq_rest_b = 1.122
vssq_rest_b = -1.161
run_end_s = 2.375000e+00
"""


def test_bench_figures_read():
    found = cellbench.read_figures("pause", PAUSE_TEXT, "run.log")
    assert found["drain_negative_b"] == pytest.approx(110.4)


def test_missing_bench_figure_fails():
    text = PAUSE_TEXT.replace("restart_b = 33.0\n", "")
    with pytest.raises(ToolError, match="restart_b"):
        cellbench.read_figures("pause", text, "run.log")


def test_garbled_bench_figure_fails():
    for garbled in ("restart_b = 3x3.0", "restart_b = nan", "restart_b = inf"):
        with pytest.raises(ToolError):
            cellbench.read_figures("pause", PAUSE_TEXT.replace("restart_b = 33.0", garbled), "run.log")


def figures(**changes):
    found = cellbench.read_figures("pause", PAUSE_TEXT, "run.log")
    found.update(changes)
    return found


def test_pause_rows_met():
    assert cellbench.pause_failures({"tt": figures()}, LEVELS) == []


def test_pause_drain_just_past_and_just_inside():
    assert cellbench.pause_failures({"tt": figures(drain_negative_b=200.0)}, LEVELS) == []
    assert len(cellbench.pause_failures({"tt": figures(drain_negative_b=200.01)}, LEVELS)) == 1
    # either output, either copy: the worse one counts
    assert len(cellbench.pause_failures({"tt": figures(drain_positive_a=200.01)}, LEVELS)) == 1
    assert len(cellbench.pause_failures({"ff_hot": figures(), "tt": figures(drain_positive_b=200.01)}, LEVELS)) == 1


def test_pause_restart_just_past_and_just_inside():
    assert cellbench.pause_failures({"tt": figures(restart_a=0.0)}, LEVELS) == []
    failures = cellbench.pause_failures({"tt": figures(restart_a=-0.01)}, LEVELS)
    assert len(failures) == 1 and "fell" in failures[0]


def test_pause_rows_missing_figure_fails():
    found = figures()
    del found["restart_a"]
    with pytest.raises(ToolError):
        cellbench.pause_failures({"tt": found}, LEVELS)


def command_bench(bench, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER="none", SIGNOFF_NETLIST="none")
    return subprocess.run([sys.executable, str(ROOT / "benches" / bench), *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("bench", ["pause.py", "offset.py"])
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_signoff_command_bench_fails_without_sizes(tmp_path, bench, kit):
    # The command bench must exit non-zero, not print nothing, when the build is missing
    done = command_bench(bench, tmp_path, kit)
    assert done.returncode != 0
    assert f"run make pumps KIT={kit}" in done.stderr


@pytest.mark.parametrize("bench", ["pause.py", "offset.py"])
def test_signoff_command_bench_needs_a_known_kit(tmp_path, bench):
    done = command_bench(bench, tmp_path, "nokit")
    assert done.returncode != 0 and "unknown kit 'nokit'" in done.stderr
    done = command_bench(bench, tmp_path)
    assert done.returncode != 0 and "usage" in done.stderr


def test_whole_supply_by_hand():
    # hand: comparators 30 + 30 nA at a bias 1.1 times the predicted one, 66 nA; the reference's
    # own branches 40 - 2 * 10 = 20 nA; clamp 0.1 nA and keep-off 0.3 + 0.2 nA: 86.6 nA
    sizes = {"reference": {"predictions": {"current_na": {"tt": 10 / 1.1}}},
             "supply_current": {"tt": {"total_na": 80.0}}}
    benches = {"reference": {"tt": {"current_na": 10.0, "supply_na": 40.0}},
               "clamp": {"tt": {"current_na": 0.1, "keepoff_positive_na": -0.3, "keepoff_negative_na": 0.2},
                         "ff_hot": {"current_na": 0.2, "keepoff_positive_na": 0.4, "keepoff_negative_na": 0.0}}}
    measured = {"comp1": {"supply_na": {"tt": 30.0}}, "comp2": {"supply_na": {"tt": 30.0}}}
    pairs = predict.cell_pairs(sizes, benches, measured, {"clamp_na": 0.2, "keepoff_positive_na": 0.5})
    found = {pair["name"]: pair for pair in pairs}
    assert found["supply_tt"]["measured"] == pytest.approx(86.6)
    assert found["supply_tt"]["ratio"] == pytest.approx(86.6 / 80.0)
    assert found["reference_current_tt"]["ratio"] == pytest.approx(1.1)
    assert found["keepoff_positive_ff_hot"]["ratio"] == pytest.approx(1.25)


def test_reference_start_just_inside_and_just_past():
    share = cellbench.REFERENCE_START_SHARE
    assert cellbench.reference_failures({"tt": {"current_na": 10.0, "start_na": 10.0 * share}}) == []
    assert len(cellbench.reference_failures({"tt": {"current_na": 10.0, "start_na": 10.0 * share - 0.001}})) == 1
    # either corner, in either order
    assert len(cellbench.reference_failures({"tt": {"current_na": 10.0, "start_na": 1.0},
                                             "ff_hot": {"current_na": 10.0, "start_na": 10.0}})) == 1
    assert len(cellbench.reference_failures({"ff_hot": {"current_na": 10.0, "start_na": 10.0},
                                             "tt": {"current_na": 10.0, "start_na": 1.0}})) == 1


def test_clamp_bench_just_inside_and_just_past():
    good = {"tt": {"span_v": 3.66, "current_na": 0.001}, "ff_hot": {"span_v": 5.5, "current_na": 1.0}}
    assert cellbench.clamp_failures(good, 5.5, 1.0) == []
    past_span = {"tt": {"span_v": 5.501, "current_na": 0.001}, "ff_hot": {"span_v": 3.6, "current_na": 0.1}}
    assert len(cellbench.clamp_failures(past_span, 5.5, 1.0)) == 1
    past_leak = {"tt": {"span_v": 3.66, "current_na": 0.001}, "ff_hot": {"span_v": 3.6, "current_na": 1.001}}
    assert len(cellbench.clamp_failures(past_leak, 5.5, 1.0)) == 1
    with pytest.raises(ToolError):
        cellbench.clamp_failures({"tt": good["tt"]}, 5.5, 1.0)
