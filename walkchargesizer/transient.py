# Active diode transient
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import kits, ngspice, runend
from .errors import ToolError, read_json

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "active_diode_p.sp"
CELLS = ("comp1", "switch_p")
FREQUENCY = 8.0
# The bench's own largest step; the kit may bound it further
STEP_S = 20e-6
WAVES = "active_diode_p.dat"

TRAN_TIME = re.compile(r"^Transient analysis time = (\S+)\s*$", re.MULTILINE)


def netlists_of(kit):
    return ROOT / "build" / kit.tag / "netlists"


def sizes_of(kit):
    return ROOT / "build" / kit.tag / "sizes.json"


def corners(kit):
    """The corners of the kit's locked specification."""
    path = ROOT / "signoff" / f"rectifier_{kit.tag}.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ToolError(f"no limits file at {path}") from None
    return {corner["name"]: corner for corner in table["corner"]}


def render(deck, corner, params, kit, netlists=None, cells=CELLS):
    """Put the models, temperature, parameters and cells under the deck's title line."""
    netlists = netlists or netlists_of(kit)
    header = [*kit.models(corner["process"]), f".temp {corner['temp']}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    for cell in cells:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise ToolError(f"no netlist {path} (write the netlists first)")
        header.append(f".include {path.resolve()}")

    title, _, body = Path(deck).read_text().partition("\n")
    return "\n".join([title, *header, body])


def simulate(deck, folder, corner, params, kit, netlists=None, cells=CELLS):
    """Run one deck in its own folder and return the log and ngspice's CPU seconds. A deck that
    runs a transient takes the kit's transient start-up file from the netlists' build folder."""
    ngspice.executable()
    text = render(deck, corner, params, kit, netlists, cells)
    runs_transient = any(line.split()[:1] in (["tran"], [".tran"]) for line in text.splitlines())
    start_up = kit.transient_spiceinit(Path(netlists or netlists_of(kit)).parent) if runs_transient else kit.spiceinit()
    return ngspice.run(text, folder, start_up, kit.environment())


def read_waves(path):
    """Read a wrdata file of a transient into named columns."""
    waves = ngspice.read_columns(path)
    if np.any(np.diff(next(iter(waves.values()))) <= 0):
        raise ToolError(f"{path} holds a time that does not increase")
    return waves


def window(time, values, start):
    """The part of a waveform from start to its end, with the value at start interpolated."""
    if not time[0] <= start < time[-1]:
        raise ToolError(f"the waveform spans {time[0]:g} s to {time[-1]:g} s, not {start:g} s onwards")
    keep = time > start
    return np.r_[start, time[keep]], np.r_[np.interp(start, time, values), values[keep]]


def charges(time, current):
    """Forward and reverse charge of a current, both positive, split at its zero crossings."""
    # Insert each zero crossing so that neither part takes a share of the other
    crossing = np.nonzero(current[:-1] * current[1:] < 0)[0]
    fraction = current[crossing] / (current[crossing] - current[crossing + 1])
    at = time[crossing] + fraction * (time[crossing + 1] - time[crossing])
    time = np.insert(time, crossing + 1, at)
    current = np.insert(current, crossing + 1, 0.0)

    forward = np.trapezoid(np.clip(current, 0.0, None), time)
    reverse = np.trapezoid(np.clip(-current, 0.0, None), time)
    return forward, reverse


def settled(time, voltage):
    """Time-weighted mean of a voltage and its change from first to last sample."""
    mean = np.trapezoid(voltage, time) / (time[-1] - time[0])
    return mean, voltage[-1] - voltage[0]


def measure(waves, period):
    time = waves["time"]
    start = max(time[-1] - period, time[0])

    # Refuse a last cycle in which comp1 never pulled GP below mid-rail, because the
    # charges are then leakage and their ratio means nothing
    if waves["v(gp)"][time >= start].min() > 0:
        raise ToolError("switch_p stayed off through the last cycle (VOUTP above the trip), pre-charge lower with --short")
    voltage = settled(*window(time, waves["v(voutp)"], start))
    forward, reverse = charges(*window(time, waves["i(vsw)"], start))
    return {
        "voutp_mean_v": float(voltage[0]),
        "voutp_change_mv": float(voltage[1] * 1e3),
        "forward_nc": float(forward * 1e9),
        "reverse_nc": float(reverse * 1e9),
        "reverse_pct": float(100 * reverse / forward),
    }


def pump_rails(kit, corner_name, peak_v, sizes=None):
    """Mean VDDQ and VSSQ of the pumps bench at one corner and peak."""
    sizes = sizes or sizes_of(kit)
    try:
        rail = read_json(sizes, "sizes file", "sizes")["rails"][corner_name][f"{peak_v:g}"]["simulated"]
    except KeyError:
        raise ToolError(f"no pumps bench rails for {corner_name} at {peak_v:g} V in {sizes}: run make pumps") from None
    return rail["vddq_v"], rail["vssq_v"]


def run(kit, corner_name, cycles, out, load=0.0, short=0.012, netlists=None):
    table = corners(kit)
    if corner_name not in table:
        raise ToolError(f"no corner {corner_name} in the {kit.tag} limits (have {', '.join(table)})")
    if cycles < 1:
        raise ToolError("cycles must be at least 1")
    corner = table[corner_name]
    folder = Path(out) / corner_name

    start = round(corner["vdd"] - short, 6)
    vddc, vssc = pump_rails(kit, corner_name, corner["vdd"])
    print(f"transient: {corner_name}, {cycles} cycles, load {load:g} A, VOUTP from {start:g} V, "
          f"VDDC {vddc:g} V and VSSC {vssc:g} V from the pumps bench, in {folder}", flush=True)
    params = {"vdd": corner["vdd"], "vddc": vddc, "vssc": vssc, "cycles": cycles, "load": load, "start": start,
              "tmax": f"{STEP_S:g}"}
    text, total = simulate(BENCH, folder, corner, params, kit, netlists)
    runend.check(text, cycles / FREQUENCY, folder / "run.log")

    # Take the CPU time of the transient alone, leaving out the model load
    found = TRAN_TIME.findall(text)
    if not found:
        raise ToolError(f"no transient analysis time in {folder / 'run.log'}")
    waves = read_waves(folder / WAVES)
    if abs(waves["time"][-1] - cycles / FREQUENCY) > 1e-6:
        raise ToolError(f"the transient stopped at {waves['time'][-1]:g} s, short of {cycles} cycles")
    results = measure(waves, 1 / FREQUENCY)
    results["cpu_per_cycle_s"] = float(found[-1]) / cycles
    results["cpu_total_s"] = total
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m walkchargesizer.transient")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--out", help="run folder (default: build/KIT/transient)")
    parser.add_argument("--load", type=float, default=0.0, help="DC load on VOUTP in amperes")
    parser.add_argument("--short", type=float, default=0.012, help="pre-charge of VOUTP below the EMF peak in volts")
    parser.add_argument("--netlists", help="netlist folder (default: build/KIT/netlists)")
    args = parser.parse_args(argv)

    try:
        kit = kits.kit(args.kit)
        out = args.out or ROOT / "build" / kit.tag / "transient"
        results = run(kit, args.corner, args.cycles, out, args.load, args.short, args.netlists)
    except ToolError as error:
        sys.exit(f"transient: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
