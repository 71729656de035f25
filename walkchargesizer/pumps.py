# Pumps bench: the quadrupler behind the coil
import json
from pathlib import Path

from . import kits, ngspice, runend, spec, supply
from .errors import ToolError, read_json

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pumps.sp"
CYCLES = 24
COPIES = {"a": None, "b": supply.START_PEAK_V}
FIGURES = ("vddq", "vssq", "vddq_top", "vssq_bottom", "vddq_ripple", "vssq_ripple", "vddq_change", "vssq_change")


def peaks(limits):
    """The EMF peak of each copy in the deck: the specification's, then the start peak."""
    return {"a": limits.vdd("tt"), "b": supply.START_PEAK_V}


def start_lines(copy, peak_v, predicted):
    """Start every pump at the study's rails, each flying capacitor charged to the peak less its clamp drop."""
    drops = predicted["drops_v"]
    return [f".ic v(flyp{copy})={peak_v - drops['D1']:.4f} v(flyn{copy})={drops['D3'] - peak_v:.4f} "
            f"v(vddq{copy})={predicted['vddq_v']:.4f} v(vssq{copy})={predicted['vssq_v']:.4f}"]


def render(kit, corner, limits_corner, sizes, netlist, cycles=CYCLES, peak_values=None):
    title, _, body = BENCH.read_text().partition("\n")
    header = [*kit.models(limits_corner["process"]), f".temp {limits_corner['temp']}", f".include {netlist}",
              f".param cycles={cycles}"]
    for copy, peak_v in peak_values.items():
        header.append(f".param peak_{copy}={peak_v}")
        header += start_lines(copy, peak_v, sizes["rails"][corner][f"{peak_v:g}"]["predicted"])
    return "\n".join([title, *header, body])


def read_figures(text, folder, cycles=CYCLES):
    runend.check(text, cycles / 8, folder / "run.log")
    found = ngspice.figures(text)
    names = [f"{figure}_{copy}" for copy in COPIES for figure in FIGURES]
    missing = [name for name in names if name not in found]
    if missing:
        raise ToolError(f"the pumps bench printed no {', '.join(missing)}, see {folder / 'run.log'}")
    return found


def run(kit_name, build, limits_path, cycles=CYCLES, workers=None):
    """Run the pumps bench at every corner and write the simulated rails into the sizes."""
    kit = kits.kit(kit_name)
    limits = spec.load(limits_path)
    folder = Path(build) / kit.tag
    sizes_path = folder / "sizes.json"
    sizes = read_json(sizes_path, "sizes file", "sizes")
    netlist = (folder / "netlists" / "quadrupler.spice").resolve()
    if not netlist.is_file():
        raise ToolError(f"no quadrupler netlist at {netlist}: run the netlists step first (make netlists)")
    if cycles < 2:
        raise ToolError("the pumps bench needs at least 2 cycles")
    peak_values = peaks(limits)

    decks = {corner: (render(kit, corner, limits.corners[corner], sizes, netlist, cycles, peak_values),
                      folder / "pumps" / corner) for corner in limits.corners}
    count = ngspice.workers_for(workers)
    print(f"pumps: {len(limits.corners)} corners of {kit_name}, {cycles} cycles from the study's rails, {count} at once",
          flush=True)
    done = ngspice.run_many(decks, kit.transient_spiceinit(folder), kit.environment(), count)
    results = {corner: (read_figures(text, decks[corner][1], cycles), cpu) for corner, (text, cpu) in done.items()}

    for corner, (found, _) in results.items():
        for copy, peak_v in peak_values.items():
            sizes["rails"][corner][f"{peak_v:g}"]["simulated"] = {
                f"{figure}_v": round(found[f"{figure}_{copy}"], 5) for figure in FIGURES}
    sizes["rails_bench"] = {"cycles": cycles, "start": "the supply study's predicted rails",
                            "cpu_s": round(sum(cpu for _, cpu in results.values()), 2)}
    sizes_path.write_text(json.dumps(sizes, indent=2) + "\n")
    return sizes
