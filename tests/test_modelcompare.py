# The limited model against the kit's at DC
import resource
from pathlib import Path

import numpy as np
import pytest

from walkchargesizer import kits, modelcompare
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sg13g2"
GATE = np.array([0.0, 0.1, 0.2, 0.3])


def sweeps(*currents):
    """{VDS: (gate voltages, currents)}, one sweep over GATE for each list of currents."""
    return {modelcompare.DRAIN_V[index]: (GATE[:len(values)], np.array(values)) for index, values in enumerate(currents)}


def apart(current, relative):
    """A current that lies relative from current, taken over the larger of the two."""
    return current / (1 - relative)


def test_limited_model_matches_the_kit_model(tmp_path):
    kit = kits.kit("ihp-sg13g2")
    library = BUILD / "model" / kit.limited.library
    assert library.is_file(), f"no limited model at {library}: run make model KIT=sg13g2 first"

    # Run both models, two ngspice at a time
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = modelcompare.run_all(kit, BUILD, tmp_path, workers=2)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # Report the worst point of each device and corner
    for (device, corner), comparison in sorted(found.items()):
        point = comparison.where
        print(f"{device} {corner}: worst {point.difference:.3g} at VDS {point.label:g} V, VGS {point.gate_v:g} V "
              f"({point.kit_a:.6g} A against {point.copy_a:.6g} A)")
    print(f"{cpu:.1f} s of ngspice CPU")
    assert len(found) == len(kit.limited.devices) * len(modelcompare.CORNERS)
    assert all(comparison.worst <= modelcompare.RELATIVE for comparison in found.values())


def test_just_past_the_limit_fails():
    kit_points = sweeps([1e-6, 2e-6])
    copy_points = sweeps([apart(1e-6, 1.001e-3), 2e-6])
    comparison = modelcompare.compare(kit_points, copy_points)
    print(comparison.where)
    assert comparison.worst == pytest.approx(1.001e-3, rel=1e-6)
    assert [point.gate_v for point in comparison.beyond] == [0.0]
    with pytest.raises(ToolError, match=r"sg13_hv_nmos tt: 1 points .* VDS 0.05 V, VGS 0 V"):
        modelcompare.judge({("sg13_hv_nmos", "tt"): comparison})


def test_just_inside_the_limit_passes():
    comparison = modelcompare.compare(sweeps([1e-6, 2e-6]), sweeps([apart(1e-6, 0.999e-3), 2e-6]))
    assert comparison.worst == pytest.approx(0.999e-3, rel=1e-6)
    assert comparison.beyond == []
    modelcompare.judge({("sg13_hv_nmos", "tt"): comparison})


def test_hand_relative_difference():
    # hand: (1.0015 - 1.000) / 1.0015 = 0.0015 / 1.0015 = 1.4978e-3, over the larger current
    for first, second in ((1.000e-6, 1.0015e-6), (1.0015e-6, 1.000e-6), (-1.000e-6, -1.0015e-6)):
        comparison = modelcompare.compare(sweeps([first]), sweeps([second]))
        print(f"{first:g} A against {second:g} A: {comparison.worst:.5g}")
        assert comparison.worst == pytest.approx(1.4978e-3, rel=1e-4)


def test_worst_is_the_same_in_any_order():
    kit_points = sweeps([1e-6, 1e-6, 1e-6, 1e-6], [5e-9, 5e-9, 5e-9, 5e-9])
    copy_points = sweeps([apart(1e-6, 2e-4), apart(1e-6, 7e-4), apart(1e-6, -3e-4), 1e-6],
                         [apart(5e-9, 5e-4), 5e-9, apart(5e-9, 6e-4), apart(5e-9, 1e-4)])

    # Reverse the points of every sweep, on one side and then on both
    def reversed_points(points):
        return {label: (gate[::-1], current[::-1]) for label, (gate, current) in points.items()}

    orders = {"as given": (kit_points, copy_points), "arguments swapped": (copy_points, kit_points),
              "kit points reversed": (reversed_points(kit_points), copy_points),
              "both reversed": (reversed_points(copy_points), reversed_points(kit_points)),
              "labels reversed": (dict(reversed(kit_points.items())), copy_points)}
    for name, (first, second) in orders.items():
        comparison = modelcompare.compare(first, second)
        print(f"{name}: worst {comparison.worst:.6g} at {comparison.where.label:g} V, {comparison.where.gate_v:g} V")
        assert comparison.worst == pytest.approx(7e-4, rel=1e-9)
        assert (comparison.where.label, comparison.where.gate_v) == (0.05, 0.1)
        assert comparison.beyond == []


def test_currents_below_the_floor_are_not_judged():
    # Both below 1 pA at the first point, one above it at the second
    comparison = modelcompare.compare(sweeps([1e-13, 0.5e-12]), sweeps([5e-13, 2e-12]))
    assert comparison.worst == pytest.approx(0.75)
    assert [point.gate_v for point in comparison.beyond] == [0.1]
    comparison = modelcompare.compare(sweeps([1e-13, 1e-6]), sweeps([9e-13, 1e-6]))
    assert comparison.worst == 0.0 and comparison.beyond == []


def test_unmatched_or_unfinite_sweeps_fail():
    kit_points = sweeps([1e-6, 2e-6], [1e-6, 2e-6])
    with pytest.raises(ToolError, match="labels"):
        modelcompare.compare(kit_points, sweeps([1e-6, 2e-6]))
    with pytest.raises(ToolError, match="grids differ"):
        modelcompare.compare(kit_points, {label: (gate + 0.01, current) for label, (gate, current) in kit_points.items()})
    with pytest.raises(ToolError, match="grids differ"):
        modelcompare.compare(kit_points, sweeps([1e-6, 2e-6], [1e-6]))
    for bad in (np.nan, np.inf):
        with pytest.raises(ToolError, match="finite"):
            modelcompare.compare(kit_points, sweeps([1e-6, bad], [1e-6, 2e-6]))
        with pytest.raises(ToolError, match="finite"):
            modelcompare.compare(sweeps([1e-6, 2e-6], [bad, 2e-6]), kit_points)


def write_sweeps(folder, polarity):
    grid = modelcompare.gate_grid()
    for index in range(len(modelcompare.DRAIN_V)):
        rows = [f"{polarity * gate:.8e} {1e-6 * gate:.8e}" for gate in grid]
        (folder / modelcompare.sweep_file(index)).write_text("\n".join([" v-sweep i(vd)", *rows]) + "\n")


def test_sweep_files_read_back(tmp_path):
    write_sweeps(tmp_path, -1)
    found = modelcompare.read_sweeps(tmp_path, -1)
    assert list(found) == list(modelcompare.DRAIN_V)
    gate, current = found[0.05]
    assert gate[-1] == pytest.approx(1.5) and current[-1] == pytest.approx(1.5e-6)


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    write_sweeps(tmp_path, 1)
    path = tmp_path / modelcompare.sweep_file(3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([*lines[:40], "3.9e-01 1.2e-0#", *lines[41:]]) + "\n")
    with pytest.raises(ToolError, match="cannot read") as garbled:
        modelcompare.read_sweeps(tmp_path, 1)
    print(garbled.value)
    path.unlink()
    with pytest.raises(ToolError, match="wrote no") as missing:
        modelcompare.read_sweeps(tmp_path, 1)
    print(missing.value)


def test_every_transistor_of_the_netlists_is_compared():
    # A device that the cells take up later must join the DC check
    kit = kits.kit("ihp-sg13g2")
    netlists = sorted((BUILD / "netlists").glob("*.spice"))
    assert netlists, "run make netlists KIT=sg13g2 first"
    used = {word for path in netlists for line in path.read_text().splitlines() if line[:1] in "Xx"
            for word in line.split() if word.startswith("sg13_") and kit.part(word).polarity}
    compared = {name for name, _, _ in kit.limited.devices}
    print(f"modelcompare: netlists use {sorted(used)}, the check sweeps {sorted(compared)}")
    assert used and used <= compared
