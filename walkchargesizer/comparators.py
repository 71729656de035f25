# Comparator benches for the predict step
import collections
import math
import threading
from pathlib import Path

import numpy as np
from scipy import stats

from . import ngspice, runend
from .errors import ToolError

# Per comparator: its output, the output's sense on a falling input, and its common mode's sign
COMPARATORS = {
    "comp1": {"output": "GP", "reference": "VOUTP", "sign": 1, "fall": "rise"},
    "comp2": {"output": "GN", "reference": "VOUTN", "sign": -1, "fall": "fall"},
}
# Roles of the device types whose mismatch the offset runs vary
MISMATCH_TYPES = ("nmos", "pmos")
SWEEP_MV = 40.0
STEP_MV = 0.25
# The offset runs sweep only from 35 mV on the switch's closed side to 15 mV on its open side, in
# 0.5 mV steps between which meas interpolates, to keep 200 copies affordable
OFFSET_WINDOW_MV = (-15.0, 35.0)
OFFSET_STEP_MV = 0.5
# Copies of each offset run, pooled from decks of the kit's size, deck k on seed SEED + k
COPIES = 200
SEED = 17


def instance(name, copy, cell, bias_na):
    spec = COMPARATORS[name]
    out = f"{spec['output']}{copy}"
    return f"X{copy} IN {spec['reference']} {out} VDDC VSSC VSSQ IB{copy} {name}\nIB{copy} VDDC IB{copy} {bias_na}n", out


def supplies(name, rail, peak):
    spec = COMPARATORS[name]
    return [f"VDD VDDC 0 {rail['vddq_v']}", f"VSS VSSC 0 {rail['vssq_v']}", "VSQ VSSQ VSSC 0",
            f"VREF {spec['reference']} 0 {spec['sign'] * peak}", f"VDIFF IN {spec['reference']} 0"]


def offset_deck(kit, corner, name, netlist, rail, peak, copies, varied, bias_na, seed=SEED):
    """Copies of one comparator on shared inputs, each with its own mismatch, swept together.

    varied lists the roles whose mismatch stays on; the kit's mismatch parameters of the others'
    devices are set to zero.
    """
    lines = [f"* offset of {copies} copies of {name}, mismatch of {', '.join(varied) or 'nothing'}",
             *kit.mosfet_models(corner["process"], mismatch=True), f".option seed={seed}", f".temp {corner['temp']}"]
    lines += [f".param {parameter}=0" for role in MISMATCH_TYPES if role not in varied
              for parameter in kit.mismatch_parameters(kit.device(role))]
    lines += [f".include {netlist}", *supplies(name, rail, peak)]
    outputs = []
    for copy in range(copies):
        text, out = instance(name, copy, name, bias_na)
        lines.append(text)
        outputs.append(out)
    # Sweep from the switch closed to the switch open, the edge of the early turn-off
    sign = COMPARATORS[name]["sign"]
    start, end = sign * OFFSET_WINDOW_MV[1], sign * OFFSET_WINDOW_MV[0]
    lines += [".control", f"dc VDIFF {start / 1000} {end / 1000} {-sign * OFFSET_STEP_MV / 1000}"]
    lines += [f"meas dc trip{copy} when v({out})=0 {COMPARATORS[name]['fall']}=1" for copy, out in enumerate(outputs)]
    lines += [f"let trip_mv{copy} = trip{copy} * 1000" for copy in range(copies)]
    lines += [f"print trip_mv{copy}" for copy in range(copies)]
    for copy, out in enumerate(outputs):
        lines += crossing_lines(f"v({out})", f"crossings{copy}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_lines(vector, name):
    """Control lines that print as name how often a swept vector changes sign: the count of
    neighbouring points of which one lies above 0 V and the other not."""
    return [f"let {name}_above = {vector} gt 0", f"let {name}_points = length({name}_above)",
            f"let {name}_edges = {name}_above[1,{name}_points-1] - {name}_above[0,{name}_points-2]",
            f"let {name} = mean(abs({name}_edges)) * ({name}_points - 1)", f"print {name}"]


def ramp_duration_s(slope_v_per_s):
    """Length of the timing deck's ramp across the whole sweep."""
    return 2 * SWEEP_MV / 1000 / slope_v_per_s


def timing_deck(kit, corner, name, netlist, rail, peak, slope_v_per_s, bias_na):
    """Supply current with the switch off, the trip point, and the delay on a ramp through it, with
    the bias current that the reference gives at the corner."""
    spec = COMPARATORS[name]
    out = spec["output"]
    # The input falls for comp1 and rises for comp2, from the switch on to the switch off
    start, end = spec["sign"] * SWEEP_MV / 1000, -spec["sign"] * SWEEP_MV / 1000
    # Step the ramp at a 2000th of its length, which resolves the switching delay
    duration = ramp_duration_s(slope_v_per_s)
    lines = [f"* {name}: supply current, trip point and ramp delay", *kit.mosfet_models(corner["process"]),
             f".temp {corner['temp']}", f".include {netlist}", *supplies(name, rail, peak)[:-1],
             f"VDIFF IN {spec['reference']} PWL(0 {start} {duration} {end})",
             f"X1 IN {spec['reference']} {out} VDDC VSSC VSSQ IB1 {name}", f"IB1 VDDC IB1 {bias_na}n",
             ".control", f"alter VDIFF dc = {-spec['sign'] * 0.02}", "op", "let supply_na = -i(vdd) * 1e9",
             "print supply_na",
             f"dc VDIFF {start} {end} {-spec['sign'] * STEP_MV / 2000}",
             f"meas dc trip when v({out})=0 {spec['fall']}=1", "let trip_mv = trip * 1000", "print trip_mv",
             f"tran {duration / 4000} {duration} 0 {duration / 2000:g}",
             "let run_end_s = vecmax(time)", "print run_end_s",
             f"meas tran switched when v({out})=0 {spec['fall']}=1", "let switched_us = switched * 1e6",
             "print switched_us", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The cycle bench holds VOUTN this far short of the EMF peak, as a stored output, so that IN
# passes it by as much near its negative peak and the switch closes and opens once
CYCLE_SHORT_V = 0.02
CYCLE_HZ = 8.0
# The cycle bench's own largest step, which resolves GN's edges. At 200 us the
# trapezoidal rule rings on GN and W2 once the switch opens: on SKY130 at tt GN went from rail to
# rail at every step and W2 0.4 V past its rail, 42 crossings against 2 at 20 us and at 5 us
CYCLE_STEP_S = 5e-6


def cycle_deck(kit, corner, netlist, switch, rail, peak, bias_na):
    """comp2 driving switch_n over one 8 Hz cycle of an ideal sine at IN, VOUTN stored short of
    the peak, on the rails that the pumps give at that peak: the mean current from VDDC, bias
    input included, and the count of GN's crossings of 0 V."""
    stop = 1 / CYCLE_HZ
    lines = ["* comp2: mean supply current over one cycle at a peak", *kit.mosfet_models(corner["process"]),
             f".temp {corner['temp']}", f".include {netlist}", f".include {switch}",
             f"VDD VDDC 0 {rail['vddq_v']}", f"VSS VSSC 0 {rail['vssq_v']}", "VSQ VSSQ VSSC 0",
             f"VOUT VOUTN 0 {CYCLE_SHORT_V - peak:.4f}", f"VIN IN 0 SIN(0 {peak} {CYCLE_HZ:g})",
             "X1 IN VOUTN GN VDDC VSSC VSSQ IB1 comp2", "XS IN VOUTN GN VSSQ switch_n", f"IB1 VDDC IB1 {bias_na}n",
             ".control", "save i(vdd) v(gn)", f"tran {stop / 1000:g} {stop:g} 0 {CYCLE_STEP_S:g}",
             "let run_end_s = vecmax(time)", "print run_end_s",
             f"meas tran drawn avg i(vdd) from=0 to={stop:g}", "let cycle_supply_na = -drawn * 1e9",
             "print cycle_supply_na", *crossing_lines("v(gn)", "gn_crossings"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cycle(text, where):
    """The mean supply current of a finished cycle run and GN's crossings of 0 V. The switch must
    close at least once and end open, so the count is even and at least 2; the comparators may
    bounce at an edge, where W2 passes slowly through the driver's middle."""
    runend.check(text, 1 / CYCLE_HZ, where)
    found = ngspice.figures(text)
    for figure in ("cycle_supply_na", "gn_crossings"):
        if figure not in found:
            raise ToolError(f"the cycle run printed no {figure}, see {where}")
    crossings = round(found["gn_crossings"])
    if crossings < 2 or crossings % 2:
        raise ToolError(f"GN crossed 0 V {found['gn_crossings']:g} times in the cycle run, where the switch must "
                        f"close and end open, see {where}")
    return found["cycle_supply_na"], crossings


def ramp_delay_us(switched_us, trip_mv, start_mv, slope_v_per_s):
    """Delay from the ramp's crossing of the trip point to the output's crossing of 0 V."""
    crossing_us = abs(start_mv - trip_mv) / 1000 / slope_v_per_s * 1e6
    return switched_us - crossing_us


def deck_count(kit):
    """Decks of the kit's size that together hold at least COPIES copies."""
    return math.ceil(COPIES / deck_copies(kit))


def read_trips(text, copies, where, seed):
    """The trip points of a deck of copies copies. Each copy's sweep must cross 0 V exactly once
    (design review entry 57), and the log must hold no copy beyond the count."""
    found = ngspice.figures(text)
    trips = [found.get(f"trip_mv{copy}") for copy in range(copies)]
    missing = [copy for copy, value in enumerate(trips) if value is None]
    if missing:
        raise ToolError(f"copies {missing} of the offset deck on seed {seed} found no trip point, see {where}")
    expected = {f"trip_mv{copy}" for copy in range(copies)}
    extra = sorted(name for name in found if name.startswith("trip_mv") and name not in expected)
    if extra:
        raise ToolError(f"the offset deck on seed {seed} holds {', '.join(extra)} beyond its {copies} "
                        f"{'copy' if copies == 1 else 'copies'}, see {where}")
    for copy in range(copies):
        crossings = found.get(f"crossings{copy}")
        if crossings is None:
            raise ToolError(f"copy {copy} of the offset deck on seed {seed} printed no crossing count, see {where}")
        if round(crossings) != 1:
            raise ToolError(f"copy {copy} of the offset deck on seed {seed} crosses 0 V {crossings:g} times in its "
                            f"sweep, not once, see {where}")
    return np.array(trips)


def pool_trips(logs, copies):
    """The trip points of every deck of one offset run, in deck order.

    logs is a list of (log text, where, seed) with one entry a deck, each deck of copies copies.
    """
    if not logs:
        raise ToolError("an offset run has no decks to pool")
    try:
        return np.concatenate([read_trips(text, copies, where, seed) for text, where, seed in logs])
    except ToolError as error:
        raise ToolError(f"cannot pool the offset run: {error}") from None


def deck_copies(kit):
    """Copies in one offset deck of the kit: one where the comparators have hysteresis, since
    copies that share a sweep then flip together (design review entry 57)."""
    if kit.hysteresis and kit.offset_deck_copies != 1:
        raise ToolError(f"kit {kit.name} gives its comparators hysteresis, so its offset decks take one copy, "
                        f"not {kit.offset_deck_copies}")
    return kit.offset_deck_copies


def rails_and_netlists(limits, sizes, build):
    """The pumps bench's rails at each corner at the peak of tt, and each comparator's netlist."""
    key = f"{limits.vdd('tt'):g}"
    netlists = {}
    for name in COMPARATORS:
        netlist = (Path(build) / "netlists" / f"{name}.spice").resolve()
        if not netlist.is_file():
            raise ToolError(f"no netlist at {netlist}: run the netlists step first (make netlists)")
        netlists[name] = netlist
    try:
        rails = {corner: sizes["rails"][corner][key]["simulated"] for corner in limits.corners}
    except KeyError:
        raise ToolError(f"no simulated rails at {key} V peak in the sizes: run the pumps bench first "
                        f"(make pumps)") from None
    return rails, netlists


def offset_decks(kit, limits, sizes, build):
    """{(name, "offset", label, index): (deck, seed)} of every offset run at tt: each comparator
    with each mismatch type alone and both together, deck k on seed SEED + k."""
    rails, netlists = rails_and_netlists(limits, sizes, build)
    decks = {}
    for name in COMPARATORS:
        bias = sizes[name]["bias"]["ibias_na_by_corner"]["tt"]
        for label, varied in (("total", MISMATCH_TYPES),) + tuple((device, (device,)) for device in MISMATCH_TYPES):
            for index in range(deck_count(kit)):
                seed = SEED + index
                decks[(name, "offset", label, f"{index:03d}")] = (offset_deck(
                    kit, limits.corners["tt"], name, netlists[name], rails["tt"], limits.vdd("tt"), deck_copies(kit),
                    varied, bias, seed), seed)
    return decks


def run(kit, limits, sizes, build, slope_v_per_s, workers=None):
    """Every comparator's supply current, trip and delay at each corner."""
    peak = limits.vdd("tt")
    rails, netlists = rails_and_netlists(limits, sizes, build)
    jobs = {}
    for name in COMPARATORS:
        for corner_name, corner in limits.corners.items():
            bias = sizes[name]["bias"]["ibias_na_by_corner"][corner_name]
            jobs[(name, "timing", corner_name)] = timing_deck(kit, corner, name, netlists[name], rails[corner_name],
                                                              peak, slope_v_per_s, bias)
    largest = sizes["comp2"]["predictions"].get("largest_input")
    if largest is None and "reference" in sizes:
        raise ToolError("the sizes hold no prediction of comp2's current at the largest input: run make sizes")
    if largest:
        switch = (Path(build) / "netlists" / "switch_n.spice").resolve()
        if not switch.is_file():
            raise ToolError(f"no netlist at {switch}: run the netlists step first (make netlists)")
        for corner_name, corner in limits.corners.items():
            bias = sizes["comp2"]["bias"]["ibias_na_by_corner"][corner_name]
            jobs[("comp2", "cycle", corner_name)] = cycle_deck(kit, corner, netlists["comp2"], switch,
                                                               largest["rails_v"][corner_name], largest["peak_v"], bias)
    folders = {job: Path(build) / "predict" / "_".join(job) for job in jobs}
    count = ngspice.workers_for(workers)
    print(f"predict: {len(jobs)} comparator runs, {count} at once", flush=True)
    done = ngspice.run_many({job: (deck, folders[job]) for job, deck in jobs.items()}, kit.transient_spiceinit(build),
                            kit.environment(), count, report=RunReport(jobs))

    measured = {name: {"supply_na": {}, "trip_mv": {}, "delay_us": {}} for name in COMPARATORS}
    for job, (text, _) in done.items():
        name, kind, label = job
        where = folders[job] / "run.log"
        if kind == "cycle":
            supply, crossings = read_cycle(text, where)
            measured[name].setdefault("supply_largest_na", {})[label] = supply
            measured[name].setdefault("crossings_largest", {})[label] = crossings
            continue
        runend.check(text, ramp_duration_s(slope_v_per_s), where)
        found = ngspice.figures(text)
        for figure in ("supply_na", "trip_mv", "switched_us"):
            if figure not in found:
                raise ToolError(f"{name} at {label} printed no {figure}, see {where}")
        measured[name]["supply_na"][label] = found["supply_na"]
        measured[name]["trip_mv"][label] = found["trip_mv"]
        start_mv = COMPARATORS[name]["sign"] * SWEEP_MV
        measured[name]["delay_us"][label] = ramp_delay_us(found["switched_us"], found["trip_mv"], start_mv,
                                                          slope_v_per_s)
    cpu = sum(cpu for _, cpu in done.values())
    return measured, cpu


def offset_runs(kit, limits, sizes, build, workers=None):
    """The offset figures of each comparator with each mismatch type alone and together at tt,
    as {name: {label: figures}}, each pooled from its decks in deck order."""
    decks = offset_decks(kit, limits, sizes, build)
    # Each deck's folder names its seed, so that a failing run names it too
    folders = {job: Path(build) / "offsets" / f"{job[0]}_{job[2]}_seed{seed}" for job, (_, seed) in decks.items()}
    count = ngspice.workers_for(workers)
    copies = "1 copy" if deck_copies(kit) == 1 else f"{deck_copies(kit)} copies"
    print(f"offsets: {len(decks)} decks, {count} at once; each offset run pools {deck_count(kit)} decks of {copies}",
          flush=True)
    done = ngspice.run_many({job: (deck, folders[job]) for job, (deck, _) in decks.items()}, kit.spiceinit(),
                            kit.environment(), count, report=RunReport(decks, "offsets"))
    runs = {}
    for job in sorted(decks):
        runs.setdefault(job[0], {}).setdefault(job[2], []).append(job)
    found = {}
    for name, labels in runs.items():
        for label, jobs in labels.items():
            trips = pool_trips([(done[job][0], folders[job] / "run.log", decks[job][1]) for job in jobs],
                               deck_copies(kit))
            found.setdefault(name, {})[label] = {**offset_figures(trips),
                                                 "cpu_s": round(sum(done[job][1] for job in jobs), 2)}
    return found


def offset_figures(trips):
    """Mean, sigma and count of pooled trip points, and their excess kurtosis, which is 0 for the
    normal draws that the sigma's interval assumes."""
    return {"mean_mv": float(trips.mean()), "sigma_mv": float(trips.std(ddof=1)), "copies": len(trips),
            "excess_kurtosis": float(stats.kurtosis(trips))}


class RunReport:
    """Prints each comparator run's CPU time once its last deck has ended."""

    def __init__(self, jobs, step="predict"):
        self.step = step
        self.decks = collections.Counter(job[:3] for job in jobs)
        self.left = collections.Counter(self.decks)
        self.cpu = dict.fromkeys(self.decks, 0.0)
        self.lock = threading.Lock()

    def __call__(self, job, cpu):
        run = job[:3]
        with self.lock:
            self.cpu[run] += cpu
            self.left[run] -= 1
            if self.left[run]:
                return
            decks = f" in {self.decks[run]} decks" if self.decks[run] > 1 else ""
            print(f"{self.step}: {' '.join(run)} took {self.cpu[run]:.1f} s of CPU{decks}", flush=True)
