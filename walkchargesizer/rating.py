# Rating bench
import argparse
import dataclasses
import datetime
import itertools
import math
import re
import sys
from pathlib import Path

from . import cells, kits, netlist, ngspice, runend, runreport, spec
from .errors import ToolError, read_json

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rating.sp"
MARK = "* device pairs"

# 8 Hz cycles from 0 V. VSSQ charges last, over some 20 cycles, and after 48 cycles every
# SKY130 device's largest voltage lay within 13 mV of its value after 64 at each corner. A
# SKY130 cycle takes 7 to 10 s of CPU.
CYCLES = 48
FREQUENCY_HZ = 8.0
# The bench's own largest step; the kit may bound it further
STEP_S = 20e-6

GROUND = ("gnd", "0")
FINALS = ("voutp", "voutn", "vddq", "vssq")
TRAN_TIME = re.compile(r"^Transient analysis time = (\S+)\s*$", re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Instance:
    """One cell of the deck: its instance name and the outer net of each of its ports."""
    name: str
    cell: cells.Cell
    nets: dict


@dataclasses.dataclass(frozen=True)
class Pair:
    """Two terminals of one device, with the nodes that ngspice names them by ("" for ground)."""
    figure: str
    label: str
    device: cells.Device
    terminals: tuple
    nodes: tuple

    @property
    def name(self):
        return "-".join(self.terminals)


def largest_input_v(sizes, where="the sizes file"):
    """The kit's largest EMF peak, which the sizing step writes."""
    try:
        found = sizes["ratings"]["largest_input_v"]
    except (KeyError, TypeError):
        raise ToolError(f"{where} holds no ratings.largest_input_v, the kit's largest input: "
                        f"run the sizing step of this release first (make sizes)") from None
    try:
        value = float(found)
    except (TypeError, ValueError):
        raise ToolError(f"{where} holds ratings.largest_input_v = {found!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ToolError(f"{where} holds ratings.largest_input_v = {value}, not a positive peak")
    return value


def instances(deck, sizes):
    """Every cell instance of a deck's text, from its X lines that name a cell."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[-1] not in cells.CELLS:
            continue
        cell = cells.CELLS[words[-1]](sizes)
        nets = words[1:-1]
        if len(nets) != len(cell.ports):
            raise ToolError(f"instance {words[0]} gives {len(nets)} nets to {cell.name}, whose ports are "
                            f"{' '.join(cell.ports)}")
        if any(other.cell.name == cell.name for other in found):
            raise ToolError(f"the deck instantiates {cell.name} twice, and its figures are named by cell")
        found.append(Instance(words[0], cell, dict(zip(cell.ports, nets))))
    if not found:
        raise ToolError("the deck instantiates no cell")
    return found


def node(instance, net):
    """The name of a cell's net as ngspice saves it: its outer net for a port, else inside the instance."""
    outer = instance.nets.get(net, f"{instance.name}.{net}")
    if net.lower() in GROUND or outer.lower() in GROUND:
        return ""
    return outer.lower()


def pairs(instance):
    """Each pair of terminals of each device of one cell instance."""
    found = []
    for device in instance.cell.devices():
        terminals = device.terminals()
        for (first, net_a), (second, net_b) in itertools.combinations(terminals.items(), 2):
            figure = f"{instance.cell.name}_{device.name}_{first}{second}".lower()
            found.append(Pair(figure, f"{instance.cell.name}.{device.name}", device, (first, second),
                              (node(instance, net_a), node(instance, net_b))))
    return found


def difference(pair):
    first, second = pair.nodes
    if first and second:
        return f"v({first}) - v({second})"
    if first or second:
        return f"v({first or second})"
    return "time * 0"


def measurements(found):
    """The control lines that print each pair's largest difference as one figure."""
    lines = []
    for pair in found:
        lines += [f"let {pair.figure} = vecmax(abs({difference(pair)}))", f"print {pair.figure}"]
    return lines


def check_netlist(path, cell, kit):
    """The built netlist must be the one that the cell description gives, since the pairs come
    from the description."""
    if not path.is_file():
        raise ToolError(f"no netlist {path}: run the netlists step first (make netlists)")
    built = path.read_text().splitlines()[1:]
    wanted = netlist.spice(cell, "", kit).splitlines()[1:]
    if built != wanted:
        raise ToolError(f"{path} is not the netlist of the sizes beside it: run the netlists step again "
                        f"(make netlists)")


def render(kit, corner, sizes, netlists, cycles=CYCLES):
    """The deck at one corner and the pairs that it measures."""
    peak = largest_input_v(sizes)
    title, _, body = BENCH.read_text().partition("\n")
    found = instances(body, sizes)

    # Put the models, cells and parameters under the title
    header = [*kit.corner_models(corner), f".temp {corner['temp']}"]
    for instance in found:
        path = (Path(netlists) / f"{instance.cell.name}.spice").resolve()
        check_netlist(path, instance.cell, kit)
        header.append(f".include {path}")
    header.append(f".param peak={peak} cycles={cycles} tmax={STEP_S:g}")

    # Put the measurements where the deck marks them
    every = [pair for instance in found for pair in pairs(instance)]
    return "\n".join([title, *header, place(body, every, BENCH)]) + "\n", every


def place(body, found, where):
    """A deck's body with the measurements of the pairs in place of its marked line."""
    lines = body.splitlines()
    if lines.count(MARK) != 1:
        raise ToolError(f"{where} must hold the line '{MARK}' exactly once")
    at = lines.index(MARK)
    lines[at:at + 1] = measurements(found)
    return "\n".join(lines)


def read_run(text, found, cycles=CYCLES, where="run.log"):
    """The figures of one run; a failure line, a missing, repeated or garbled figure, or a run
    that ended short of its stop time fails."""
    for line in text.splitlines():
        if ngspice.FAILURE.search(line):
            raise ToolError(f"ngspice reported '{line.strip()}', see {where}")

    names = ["run_end_s", *(f"final_{name}_v" for name in FINALS), *(pair.figure for pair in found)]
    printed = [name for name, _ in ngspice.FIGURE.findall(text)]
    twice = sorted({name for name in names if printed.count(name) > 1})
    if twice:
        raise ToolError(f"the rating bench printed {', '.join(twice)} more than once, see {where}")
    figures = ngspice.figures(text)
    missing = [name for name in names if name not in figures]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise ToolError(f"the rating bench printed no {shown}, see {where}")

    # Refuse a run that ngspice stopped early, since its largest voltages miss the rest
    runend.check(text, cycles / FREQUENCY_HZ, where)
    negative = [pair.figure for pair in found if figures[pair.figure] < 0]
    if negative:
        raise ToolError(f"the rating bench printed a negative largest voltage for {', '.join(negative)}, "
                        f"see {where}")
    times = TRAN_TIME.findall(text)
    if not times:
        raise ToolError(f"no transient analysis time in {where}")
    try:
        tran_s = float(times[-1])
    except ValueError:
        raise ToolError(f"ngspice printed a transient analysis time of {times[-1]!r}, see {where}") from None

    return {"pairs": {pair.figure: figures[pair.figure] for pair in found},
            "finals": {name: figures[f"final_{name}_v"] for name in FINALS},
            "cpu_per_cycle_s": tran_s / cycles}


def assess(kit, found, figures):
    """Each device's largest pair against its part's rating, in the order of the pairs."""
    devices = {}
    for pair in found:
        if pair.figure not in figures:
            raise ToolError(f"no figure {pair.figure} for {pair.label}, pair {pair.name}")
        value = figures[pair.figure]
        if not math.isfinite(value):
            raise ToolError(f"{pair.figure} = {value} for {pair.label} is not a finite number")
        held = devices.get(pair.label)
        if held is None or value > held["largest_v"]:
            part = kit.part_of(pair.device)
            devices[pair.label] = {"largest_v": value, "pair": pair.name, "rating_v": part.rating_v,
                                   "source": part.rating_source, "over": value > part.rating_v}
    return devices


def share(device):
    return device["largest_v"] / device["rating_v"]


def worst(devices):
    """The device with the largest voltage over its rating; the first of equals."""
    if not devices:
        raise ToolError("no devices to judge")
    return max(devices, key=lambda name: share(devices[name]))


def over(corners):
    """Every (corner, device) over its rating."""
    return [(corner, name) for corner, record in corners.items()
            for name, device in record["devices"].items() if device["over"]]


def check_corners(corners, wanted):
    missing = [corner for corner in wanted if corner not in corners]
    if missing:
        raise ToolError(f"the rating bench has no result at {', '.join(missing)}")


# Report
HEADER = "# Generated by make rating KIT={tag} (walkchargesizer/rating.py); do not edit by hand"
DATE = re.compile(r"^# Run on (\d{4}-\d{2}-\d{2})\b")


def write_report(path, kit, sizes_path, peak, cycles, corners, date):
    """A report that read_report takes back."""
    lines = [HEADER.format(tag=kit.tag),
             f"# Run on {date} from {sizes_path}, each corner from every node at 0 V",
             runreport.model_line(kit, sizes_path),
             "# Each device's largest voltage across any two of its terminals, body included, over the whole run",
             "",
             f"kit {kit.tag}",
             f"largest_input_v {peak:g}",
             f"cycles {cycles}"]
    for corner, record in corners.items():
        finals = " ".join(f"{name}_v {record['finals'][name]:.4f}" for name in FINALS)
        name = record["worst"]
        device = record["devices"][name]
        lines += ["",
                  f"corner {corner} devices {len(record['devices'])} cpu_per_cycle_s "
                  f"{record['cpu_per_cycle_s']:.2f} {finals}",
                  f"worst {corner} {name} {device['largest_v']:.4f} V of {device['rating_v']:g} V",
                  "#      corner   device            largest_v pair  rating_v verdict source"]
        for name, device in record["devices"].items():
            verdict = "OVER" if device["over"] else "within"
            lines.append(f"device {corner:8} {name:17} {device['largest_v']:9.4f} {device['pair']:5} "
                         f"{device['rating_v']:<8g} {verdict:7} {device['source']}")
    lines += ["", "end"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_report(path):
    """A report that write_report wrote; anything garbled, cut short or inconsistent fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ToolError(f"no rating report at {path}: run make rating") from None
    if len(lines) < 2 or not lines[0].startswith("# Generated by make rating KIT="):
        raise ToolError(f"{path}:1: not a generated rating report")
    date = DATE.match(lines[1])
    if not date:
        raise ToolError(f"{path}:2: no date of the run")
    report = {"date": date.group(1), "corners": {}}
    counts, ended = {}, False

    # Read each row by its first word
    for index, line in enumerate(lines[2:], start=3):
        where = f"{path}:{index}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if ended:
            raise ToolError(f"{where}: a row after the end")
        if key == "end" and len(words) == 1:
            ended = True
        elif key in ("kit", "largest_input_v", "cycles") and len(words) == 2 and key not in report:
            report[key] = words[1] if key == "kit" else runreport.number(words[1], "figure", where)
        elif key == "corner" and len(words) == 6 + 2 * len(FINALS) and words[2:5:2] == ["devices", "cpu_per_cycle_s"]:
            if words[1] in report["corners"]:
                raise ToolError(f"{where}: corner {words[1]} given twice")
            finals = {name[:-2]: runreport.number(value, "figure", where)
                      for name, value in zip(words[6::2], words[7::2])}
            if sorted(finals) != sorted(FINALS) or words[6::2] != [f"{name}_v" for name in finals]:
                raise ToolError(f"{where}: the final values must be {', '.join(FINALS)}")
            counts[words[1]] = runreport.number(words[3], "figure", where)
            report["corners"][words[1]] = {"cpu_per_cycle_s": runreport.number(words[5], "figure", where),
                                           "finals": finals,
                                           "devices": {}}
        elif key == "worst" and len(words) == 8 and words[1] in report["corners"]:
            report["corners"][words[1]]["worst"] = words[2]
        elif key == "device" and len(words) >= 8 and words[1] in report["corners"]:
            fields = line.split(maxsplit=7)
            devices = report["corners"][words[1]]["devices"]
            if fields[2] in devices:
                raise ToolError(f"{where}: device {fields[2]} given twice at {words[1]}")
            largest = runreport.number(fields[3], "figure", where)
            rating = runreport.number(fields[5], "figure", where)
            if fields[6] not in ("OVER", "within") or (fields[6] == "OVER") != (largest > rating):
                raise ToolError(f"{where}: verdict {fields[6]!r} does not match {largest} V against {rating} V")
            devices[fields[2]] = {"largest_v": largest, "pair": fields[4], "rating_v": rating,
                                  "over": largest > rating, "source": fields[7]}
        else:
            raise ToolError(f"{where}: cannot read '{line.strip()}'")

    # Check that the whole report is there and agrees with itself
    for key in ("kit", "largest_input_v", "cycles"):
        if key not in report:
            raise ToolError(f"{path}: no {key} row")
    if not ended:
        raise ToolError(f"{path}: no end row, so the report is cut short")
    if not report["corners"]:
        raise ToolError(f"{path}: no corner")
    for corner, record in report["corners"].items():
        if not record["devices"] or len(record["devices"]) != counts[corner]:
            raise ToolError(f"{path}: {len(record['devices'])} devices at {corner}, not the {counts[corner]:g} "
                            f"of its corner row")
        if "worst" not in record:
            raise ToolError(f"{path}: no worst device at {corner}")
        # Voltages are written to 0.1 mV, so the named device may tie another in the report
        named, top = record["devices"].get(record["worst"]), worst(record["devices"])
        if named is None or share(named) < share(record["devices"][top]):
            raise ToolError(f"{path}: the worst device at {corner} is {top}, not {record['worst']}")
    return report


def run(kit, limits, folder, report_path, workers=None, date=None):
    """The bench at every corner of the limits; writes the report and returns the corners."""
    sizes_path = Path(folder) / "sizes.json"
    sizes = read_json(sizes_path, "sizes file", "sizes")
    peak = largest_input_v(sizes, sizes_path)
    decks, found = {}, {}
    for corner, values in limits.corners.items():
        deck, found[corner] = render(kit, values, sizes, Path(folder) / "netlists")
        decks[corner] = (deck, Path(folder) / "rating" / corner)
    count = min(ngspice.workers_for(workers), len(decks))
    pairs_count = len(next(iter(found.values())))
    print(f"rating: {kit.tag} at {peak:g} V peak, {CYCLES} cycles from 0 V, {pairs_count} pairs a corner, "
          f"at {', '.join(decks)}, {count} at once", flush=True)
    try:
        done = ngspice.run_many(decks, kit.transient_spiceinit(folder), kit.environment(), count,
                                report=lambda corner, cpu: print(f"rating: {corner} took {cpu:.1f} s of CPU",
                                                                 flush=True))
    except ToolError as error:
        raise ToolError(f"{error}{stops(decks)}") from None

    # Judge each corner, then write the report
    corners = {}
    for corner, (text, _) in done.items():
        record = read_run(text, found[corner], CYCLES, decks[corner][1] / "run.log")
        devices = assess(kit, found[corner], record["pairs"])
        corners[corner] = {"cpu_per_cycle_s": record["cpu_per_cycle_s"], "finals": record["finals"],
                           "devices": devices, "worst": worst(devices)}
    check_corners(corners, limits.corners)
    write_report(report_path, kit, sizes_path, peak, CYCLES, corners, date or datetime.date.today().isoformat())
    return corners


def stops(decks):
    """Each run's first failure line, which ngspice prints before it exits with 1."""
    said = []
    for corner, (_, folder) in decks.items():
        log = Path(folder) / "run.log"
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        found = next((line for line in lines if ngspice.FAILURE.search(line)), None)
        if found:
            # Keep the message alone, since ngspice prints its progress on the same line
            said.append(f"{corner}: {found[ngspice.FAILURE.search(found).start():].strip()}")
    return "".join(f"; {line}" for line in said)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m walkchargesizer.rating")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--folder", help="the kit's build folder (default: build/TAG)")
    parser.add_argument("--limits", help="limits file (default: signoff/rectifier_TAG.limits.toml)")
    parser.add_argument("--report", help="report file (default: reports/rating_TAG.txt)")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        limits = spec.load(args.limits or ROOT / "signoff" / f"rectifier_{kit.tag}.limits.toml")
        if limits.kit != kit.name:
            raise ToolError(f"{limits.path} is the specification of kit {limits.kit}, not {kit.name}")
        report = Path(args.report or ROOT / "reports" / f"rating_{kit.tag}.txt")
        corners = run(kit, limits, args.folder or ROOT / "build" / kit.tag, report, args.workers)
    except ToolError as error:
        print(f"rating: error: {error}", file=sys.stderr)
        return 2

    # Print each corner's outcome
    for corner, record in corners.items():
        name = record["worst"]
        device = record["devices"][name]
        finals = ", ".join(f"{net.upper()} {value:.3f} V" for net, value in record["finals"].items())
        print(f"rating: {corner}: worst {name} {device['largest_v']:.3f} V across {device['pair']} of "
              f"{device['rating_v']:g} V; final {finals}; {record['cpu_per_cycle_s']:.2f} s of CPU a cycle")
    print(f"rating: wrote {report}")
    failures = over(corners)
    if failures:
        said = "; ".join(f"{name} at {corner}, {corners[corner]['devices'][name]['largest_v']:.3f} V of "
                         f"{corners[corner]['devices'][name]['rating_v']:g} V" for corner, name in failures)
        print(f"rating: error: over the rating: {said}", file=sys.stderr)
        return 2
    print("rating: every device within its rating at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
