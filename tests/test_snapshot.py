# SKY130's sizes and netlists against the committed snapshot
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SNAPSHOT = ROOT / "tests" / "cases" / "sky130_snapshot"
BUILD = ROOT / "build" / "sky130"

# CPU time and the limits file's path change from run to run; the pumps bench's rails are
# written to 10 uV
SKIPPED = {"source", "cpu_s"}
SIMULATED_V = 2e-5


def differences(built, kept, path="", simulated=False):
    """Every place where two JSON trees differ, as 'path: built against kept'."""
    found = []
    if isinstance(built, dict) and isinstance(kept, dict):
        for key in sorted(set(built) | set(kept)):
            if key in SKIPPED:
                continue
            if key not in built or key not in kept:
                found.append(f"{path}/{key}: only in the {'build' if key in built else 'snapshot'}")
                continue
            found += differences(built[key], kept[key], f"{path}/{key}", simulated or key == "simulated")
    elif isinstance(built, list) and isinstance(kept, list):
        if len(built) != len(kept):
            found.append(f"{path}: {len(built)} items against {len(kept)}")
        for index, (one, other) in enumerate(zip(built, kept)):
            found += differences(one, other, f"{path}[{index}]", simulated)
    elif isinstance(built, (int, float)) and isinstance(kept, (int, float)) and not isinstance(built, bool):
        tolerance = SIMULATED_V if simulated else 1e-12
        if not math.isclose(built, kept, rel_tol=1e-9, abs_tol=tolerance):
            found.append(f"{path}: {built!r} against {kept!r}")
    elif built != kept:
        found.append(f"{path}: {built!r} against {kept!r}")
    return found


def test_differences_are_found_in_both_orders():
    kept = {"a": {"w": 10.0, "l": 20.0}, "rails": {"simulated": {"vddq_v": 0.71019}}, "cpu_s": 3.0}
    built = {"a": {"w": 10.0, "l": 20.0}, "rails": {"simulated": {"vddq_v": 0.71020}}, "cpu_s": 9.0}
    assert differences(built, kept) == [] and differences(kept, built) == []
    assert differences({"a": {"w": 10.1}}, {"a": {"w": 10.0}}) == ["/a/w: 10.1 against 10.0"]
    assert differences({"a": {"w": 10.0}}, {"a": {"w": 10.1}}) == ["/a/w: 10.0 against 10.1"]
    assert differences({"a": 1}, {}) == ["/a: only in the build"]
    assert differences({}, {"a": 1}) == ["/a: only in the snapshot"]
    assert differences({"rails": {"simulated": {"v": 0.7}}}, {"rails": {"simulated": {"v": 0.70003}}})


def built_file(path):
    if not path.is_file():
        pytest.fail(f"no {path}: run make predict first")
    return path


def test_sizes_equal_the_snapshot():
    built = json.loads(built_file(BUILD / "sizes.json").read_text())
    kept = json.loads((SNAPSHOT / "sizes.json").read_text())
    found = differences(built, kept)
    for line in found[:40]:
        print(line)
    assert not found, f"{len(found)} differences from the snapshot (make snapshot writes a new one)"


@pytest.mark.parametrize("cell", sorted(path.name for path in (SNAPSHOT / "netlists").glob("*.spice")))
def test_netlist_equals_the_snapshot(cell):
    # The first line names the sizes file that the netlist came from
    built = built_file(BUILD / "netlists" / cell).read_text().splitlines()[1:]
    kept = (SNAPSHOT / "netlists" / cell).read_text().splitlines()[1:]
    assert built == kept
