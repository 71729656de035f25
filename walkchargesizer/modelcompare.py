# Limited model against the kit's at DC
import dataclasses
from pathlib import Path

import numpy as np

from . import ngspice, transient
from .errors import ToolError

CORNERS = ("tt", "ff_hot")
# Bias in magnitudes, signed by each device's polarity
DRAIN_V = (0.05, 0.1, 0.3, 0.6, 0.9, 1.2)
GATE_STOP_V = 1.5
GATE_STEP_V = 0.01
FLOOR_A = 1e-12
# Limiting changes only the Newton path, and two paths may part by ngspice's reltol
RELATIVE = 1e-3
# Converge currents to the floor times RELATIVE (1 fA). At ngspice's default abstol of 1 pA the
# two models stop tens of pA up to 2 % apart, which is Newton's tolerance, not the model's.
ABSTOL_A = FLOOR_A * RELATIVE
# Two runs' gate grids are one grid where they agree to this
GRID_V = 1e-9
COLUMNS = ("v-sweep", "i(vd)")


@dataclasses.dataclass(frozen=True)
class Point:
    label: object
    gate_v: float
    kit_a: float
    copy_a: float
    difference: float


@dataclasses.dataclass(frozen=True)
class Comparison:
    worst: float
    where: Point
    beyond: list


def gate_grid():
    count = int(round(GATE_STOP_V / GATE_STEP_V)) + 1
    return np.round(GATE_STEP_V * np.arange(count), 9)


def sweep_file(index):
    return f"vds{index}.dat"


def deck(kit, device, width, length, corner_name, corner):
    """One device's drain current against its gate voltage, one wrdata file for each drain voltage."""
    part = kit.part(device)
    highest = max(GATE_STOP_V, *DRAIN_V)
    if highest > part.rating_v:
        raise ToolError(f"{device} is rated {part.rating_v:g} V, and the sweep reaches {highest:g} V")
    sign = part.polarity
    lines = [f"* {device} {width:g}/{length:g} um drain current, {kit.name} {corner_name}",
             *kit.mosfet_models(corner["process"]), f".temp {corner['temp']}", f".option abstol={ABSTOL_A:g}",
             "vg g 0 0", "vd d 0 0",
             part.form.format(name="m1", d="d", g="g", s="0", b="0", model=part.model, w=width, l=length, nf=1),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, drain in enumerate(DRAIN_V):
        lines += [f"alter vd dc = {sign * drain:g}", f"dc vg 0 {sign * GATE_STOP_V:g} {sign * GATE_STEP_V:g}",
                  f"wrdata {sweep_file(index)} i(vd)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweeps(folder, polarity):
    """{VDS: (VGS, drain current)} of one run, voltages in magnitudes."""
    grid = gate_grid()
    sweeps = {}
    for index, drain in enumerate(DRAIN_V):
        path = Path(folder) / sweep_file(index)
        columns = ngspice.read_columns(path, COLUMNS, len(grid))
        gate = polarity * columns["v-sweep"]
        if not np.allclose(gate, grid, atol=1e-6):
            raise ToolError(f"{path}: the gate sweep is not 0 to {GATE_STOP_V:g} V in {GATE_STEP_V:g} V steps")
        sweeps[drain] = (grid, columns["i(vd)"])
    return sweeps


def ordered(sweep, label, which):
    """A sweep's gate voltages and currents as finite arrays in rising gate order."""
    gate, current = (np.asarray(values, dtype=float) for values in sweep)
    if gate.ndim != 1 or gate.shape != current.shape:
        raise ToolError(f"{which} sweep {label}: {gate.size} gate voltages against {current.size} currents")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ToolError(f"{which} sweep {label} holds a value that is not a finite number")
    order = np.argsort(gate, kind="stable")
    gate, current = gate[order], current[order]
    if np.any(np.diff(gate) <= 0):
        raise ToolError(f"{which} sweep {label} holds one gate voltage twice")
    return gate, current


def compare(kit_points, copy_points, floor_a=FLOOR_A, relative=RELATIVE):
    """The worst relative difference |a - b| / max(|a|, |b|) of two sets of sweeps
    {label: (gate voltages, currents)}, where it lies, and every point beyond relative.

    Points where both currents lie below floor_a are not judged. Labels are taken in sorted
    order and points in rising gate order, so that a tie goes the same way whatever the order
    of the arguments or of the points.
    """
    if set(kit_points) != set(copy_points):
        odd = sorted(map(repr, set(kit_points) ^ set(copy_points)))
        raise ToolError(f"the two sets of sweeps differ in their labels: {', '.join(odd)}")

    worst, where, beyond = 0.0, None, []
    for label in sorted(kit_points, key=repr):
        gate, first = ordered(kit_points[label], label, "the kit model's")
        other_gate, second = ordered(copy_points[label], label, "the limited copy's")
        if gate.shape != other_gate.shape or np.any(np.abs(gate - other_gate) > GRID_V):
            raise ToolError(f"sweep {label}: the two models' gate grids differ")

        # Judge a point where either current reaches the floor
        larger = np.maximum(np.abs(first), np.abs(second))
        judged = larger >= floor_a
        difference = np.zeros_like(larger)
        difference[judged] = np.abs(first - second)[judged] / larger[judged]

        points = [Point(label, float(gate[index]), float(first[index]), float(second[index]),
                        float(difference[index])) for index in np.flatnonzero(difference > relative)]
        beyond += points
        index = int(np.argmax(difference))
        if where is None or difference[index] > worst:
            worst = float(difference[index])
            where = Point(label, float(gate[index]), float(first[index]), float(second[index]), worst)
    return Comparison(worst, where, beyond)


def judge(found, relative=RELATIVE):
    """Fail where any comparison {(device, corner): Comparison} has a point beyond relative."""
    misses = []
    for (device, corner), comparison in sorted(found.items()):
        if comparison.beyond:
            point = comparison.where
            misses.append(f"{device} {corner}: {len(comparison.beyond)} points beyond {relative:g}, the worst "
                          f"{point.difference:.4g} at VDS {point.label:g} V, VGS {point.gate_v:g} V "
                          f"(kit model {point.kit_a:.6g} A, limited copy {point.copy_a:.6g} A)")
    if misses:
        raise ToolError("the limited model's drain current leaves the kit model's: " + "; ".join(misses))


def run_all(kit, build, folder, workers=None):
    """Run every device and corner on the kit's model and on the limited copy, each in its own
    ngspice, and return {(device, corner): Comparison}; fails where any point lies beyond RELATIVE."""
    if kit.limited is None or not kit.limited.devices:
        raise ToolError(f"kit {kit.name} has no limited model with devices to compare")
    corners = transient.corners(kit)
    decks = {(device, name): deck(kit, device, width, length, name, corners[name])
             for device, width, length in kit.limited.devices for name in CORNERS}
    start_ups = {"kit": kit.spiceinit(), "copy": kit.transient_spiceinit(build)}

    # Run each model's decks in folders of their own
    sweeps = {}
    for model, start_up in start_ups.items():
        runs = {key: (text, Path(folder) / model / "_".join(key)) for key, text in decks.items()}
        done = ngspice.run_many(runs, start_up, kit.environment(), workers)
        cpu = sum(seconds for _, seconds in done.values())
        print(f"modelcompare: {len(runs)} DC runs on the {model} model, {cpu:.1f} s of CPU", flush=True)
        sweeps[model] = {key: read_sweeps(runs[key][1], kit.part(key[0]).polarity) for key in runs}

    found = {key: compare(sweeps["kit"][key], sweeps["copy"][key]) for key in decks}
    judge(found)
    return found
