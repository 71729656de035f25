# Cell benches of the reference, the clamp and the pause, on the schematic netlists
import json
from pathlib import Path

from . import cells, kits, ngspice, runend, spec
from .errors import ToolError, read_json
from . import pausedeck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Counts of each bench, fixed so that CI's CPU time is known
REFERENCE_CYCLES = 12
CLAMP_CYCLES = 8

CELLS = {
    "reference": ("quadrupler", "reference"),
    "clamp": ("quadrupler", "clamp", "keepoff"),
    "pause": pausedeck.CELLS,
}
FIGURES = {
    "reference": ("current_na", "mismatch_pct", "supply_na", "start_na", "start_span_v"),
    "clamp": ("current_na", "keepoff_positive_na", "keepoff_negative_na", "span_v", "span_mean_v"),
    "pause": ("drain_positive_a", "drain_negative_a", "drain_positive_b", "drain_negative_b", "restart_a",
              "restart_b", "vddq_rest_a", "vssq_rest_a", "vddq_rest_b", "vssq_rest_b"),
}


def parameters(bench, sizes, corner, peak_v, kit):
    """The .param and .ic lines that each bench reads, at one corner."""
    key = f"{peak_v:g}"
    rail = sizes["rails"][corner][key].get("simulated")
    if rail is None:
        raise ToolError(f"no simulated rails at {corner} and {key} V peak: run the pumps bench first (make pumps)")
    if bench == "reference":
        return [f".param vddc={rail['vddq_v']} vssc={rail['vssq_v']} peak={peak_v} cycles={REFERENCE_CYCLES}"]
    if bench == "clamp":
        return [f".param vddq={rail['vddq_v']} vssq={rail['vssq_v']} output={peak_v - pausedeck.PAUSE_SHORT_V} "
                f"largest={sizes['ratings']['largest_input_v']} cycles={CLAMP_CYCLES}"]
    if bench == "pause":
        return pausedeck.parameters(sizes, corner)
    raise ToolError(f"no cell bench named {bench!r}")


def render(kit, bench, corner_name, corner, sizes, netlists, peak_v):
    """One bench at one corner: its title, the corner's models, the cells and its parameters."""
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    header = [*kit.corner_models(corner), f".temp {corner['temp']}"]
    for cell in CELLS[bench]:
        path = (Path(netlists) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise ToolError(f"no netlist {path}: run the netlists step first (make netlists)")
        header.append(f".include {path}")
    if bench == "reference":
        header += bias_load(kit)
    return "\n".join([title, *header, *parameters(bench, sizes, corner_name, peak_v, kit), body])


def bias_load(kit):
    """A long thick NMOS diode of the kit, like a comparator's bias input, as the subcircuit biasload."""
    device = cells.Device("M1", cells.NHV, 2.0, kit.longest_um(cells.NHV), 1, "D", "D", "S", "S")
    return [".subckt biasload D S", kit.instance_line(device), ".ends biasload"]


def stop_s(bench):
    """Each bench's stop time, which its transient must reach."""
    if bench == "reference":
        return REFERENCE_CYCLES / 8
    if bench == "clamp":
        return CLAMP_CYCLES / 8
    if bench == "pause":
        return pausedeck.PAUSE_REST_S + pausedeck.PAUSE_CYCLES / 8
    raise ToolError(f"no cell bench named {bench!r}")


def read_figures(bench, text, where):
    """The bench's figures; a run that ngspice ended early, and a missing figure, fail."""
    runend.check(text, stop_s(bench), where)
    found = ngspice.figures(text)
    missing = [name for name in FIGURES[bench] if name not in found]
    if missing:
        raise ToolError(f"the {bench} bench printed no {', '.join(missing)}, see {where}")
    return {name: found[name] for name in FIGURES[bench]}


# The project's own rows on the pause bench (signoff/rectifier_sky130.toml, pause_drain and
# pause_restart), read again here so that make pause says the same as signoff
PAUSE_DRAIN_MAX_NA = 200.0
PAUSE_RESTART_MIN_MV = 0.0


def pause_failures(record, levels):
    """Each corner and level whose worse output drains more than the row allows, or whose outputs
    fall over the restart; a missing figure fails."""
    failures = []
    for corner, figures in record.items():
        for copy, level in zip("ab", levels):
            try:
                drain = max(figures[f"drain_positive_{copy}"], figures[f"drain_negative_{copy}"])
                restart = figures[f"restart_{copy}"]
            except KeyError as error:
                raise ToolError(f"the pause figures at {corner} lack {error}") from None
            if drain > PAUSE_DRAIN_MAX_NA:
                failures.append(f"{corner} at {level:g} V: drain {drain:.1f} nA, more than {PAUSE_DRAIN_MAX_NA:g} nA")
            if restart < PAUSE_RESTART_MIN_MV:
                failures.append(f"{corner} at {level:g} V: the outputs fell {-restart:.2f} mV on the restart")
    return failures


# The reference must have started from 0 V by the end of its ramp: within this share of the
# current that it gives on the pumps bench's rails
REFERENCE_START_SHARE = 0.9


def reference_failures(record):
    """Each corner at which the reference's start from 0 V ends short of its running current."""
    failures = []
    for corner, figures in record.items():
        if figures["start_na"] < REFERENCE_START_SHARE * figures["current_na"]:
            failures.append(f"{corner}: {figures['start_na']:.3g} nA after the ramp against "
                            f"{figures['current_na']:.3g} nA")
    return failures


def clamp_failures(record, rating_v, leak_limit_na, hot="ff_hot"):
    """Each corner at which the clamp's span at the largest input passes the rating, and the clamp's
    current at ff_hot over its limit."""
    failures = []
    for corner, figures in record.items():
        if figures["span_v"] > rating_v:
            failures.append(f"{corner}: span {figures['span_v']:.3f} V at the largest input, over {rating_v} V")
    if hot not in record:
        raise ToolError(f"the clamp bench has no {hot} corner")
    if record[hot]["current_na"] > leak_limit_na:
        failures.append(f"{hot}: {record[hot]['current_na']:.3g} nA at the running span, over {leak_limit_na:g} nA")
    return failures


def run(kit_name, build, limits_path, benches=("reference", "clamp", "pause"), workers=None):
    """Every named bench at every corner; the figures and CPU seconds, written beside the sizes."""
    kit = kits.kit(kit_name)
    limits = spec.load(limits_path)
    folder = Path(build) / kit.tag
    sizes = read_json(folder / "sizes.json", "sizes file", "sizes")
    for bench in benches:
        if bench not in CELLS:
            raise ToolError(f"no cell bench named {bench!r} (have {', '.join(CELLS)})")
    peak = limits.vdd("tt")
    decks = {(bench, corner): (render(kit, bench, corner, limits.corners[corner], sizes, folder / "netlists", peak),
                               folder / "benches" / f"{bench}_{corner}")
             for bench in benches for corner in limits.corners}
    count = ngspice.workers_for(workers)
    print(f"benches: {len(decks)} runs ({', '.join(benches)} at {', '.join(limits.corners)}), {count} at once",
          flush=True)
    done = ngspice.run_many(decks, kit.transient_spiceinit(folder), kit.environment(), count,
                            report=lambda key, cpu: print(f"benches: {key[0]} at {key[1]} took {cpu:.1f} s of CPU",
                                                          flush=True))
    record = {}
    for (bench, corner), (text, cpu) in done.items():
        figures = read_figures(bench, text, decks[(bench, corner)][1] / "run.log")
        record.setdefault(bench, {})[corner] = dict(figures, cpu_s=round(cpu, 2))
    path = folder / "benches.json"
    previous = json.loads(path.read_text()) if path.is_file() else {}
    previous.update(record)
    path.write_text(json.dumps(previous, indent=2) + "\n")
    return record
