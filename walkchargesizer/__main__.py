# Command line
import argparse
import json
import sys
from pathlib import Path

from . import (cellbench, cells, comparators, kits, layout, limiting, netlist, offsets, pausedeck, predict, protection,
               pumps, reference, sizing, spec, supply, tables)
from .errors import ToolError, read_json

STEPS = ("model", "tables", "sizes", "netlists", "pumps", "benches", "predict", "layout")


def folder(args):
    return Path(args.build) / kit_tag(args.kit)


def read_limits(args):
    limits = spec.load(args.limits or f"signoff/rectifier_{kit_tag(args.kit)}.limits.toml")
    if limits.kit != args.kit:
        raise ToolError(f"{limits.path} is the specification of kit {limits.kit}, not {args.kit}")
    return limits


def read_sizes(args):
    path = folder(args) / "sizes.json"
    sizes = read_json(path, "sizes file", "sizes")
    if sizes.get("kit") != args.kit:
        raise ToolError(f"{path} holds sizes for kit {sizes.get('kit')!r}, not {args.kit!r}")
    return sizes


def step_model(args):
    kit = kits.kit(args.kit)
    if kit.limited is None:
        # Write the digest that names the kit's own models, so that make sees the step done
        path = folder(args) / "model" / "digest"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(kit.model_digest(folder(args)) + "\n")
        print(f"model: kit {args.kit} takes its own models for every run, so there is no copy to build")
        return
    library = limiting.build(kit.limited, kits.pdk_root(), folder(args) / "model")
    print(f"model: wrote {library}, limited copy of {kit.limited.source}/{kit.limited.top}, "
          f"digest {kit.model_digest(folder(args))[:12]}")


def step_tables(args):
    out = folder(args) / "tables"
    record = tables.build(kits.kit(args.kit), read_limits(args), out, args.workers)
    for device, corners in record["reference"].items():
        for corner, point in corners.items():
            print(f"tables: {device} {corner}: VGS {point['vgs_10n_v']:.3f} V at 10 nA, "
                  f"{point['vgs_1u_v']:.3f} V at 1 uA (W/L = 10/1, VDS = 0.1 V)")
    for device, slope in record["avt_mv_um"].items():
        print(f"tables: {device}: AVT {slope:.2f} mV um")
    print(f"tables: wrote {out}, {record['cpu_s']:.1f} s of CPU")


def step_sizes(args):
    kit = kits.kit(args.kit)
    limits = read_limits(args)
    devices = {corner: supply.Devices(folder(args) / "tables", corner, kit) for corner in limits.corners}
    spans = None
    if kit.sizes("reference"):
        spans = reference.spans_needed_v(limits, devices, folder(args) / "tables", kit.unit_bias_a)
    study = supply.study(kit, folder(args) / "tables", limits, spans)
    sizes = {"kit": args.kit, "source": limits.path, **supply.quadrupler_sizes(kit, study)}
    if kit.sizes("comp1"):
        sizes.update(sizing.size(limits, devices, sizes["rails"], folder(args) / "tables", sizes["quadrupler"]))
    path = folder(args) / "sizes.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes, indent=2) + "\n")

    for name, way in study["ways"].items():
        verdict = way["verdict"]
        said = "passes" if verdict["passes"] else "fails: " + "; ".join(verdict["reasons"])
        print(f"sizes: supply way {name} ({way['summary']}) {said}")
        for corner, peaks in way.get("figures", {}).items():
            for peak, figure in peaks.items():
                print(f"sizes:     {corner} at {peak} V peak: VDDQ {figure['vddq_v']:.3f} V, VSSQ {figure['vssq_v']:.3f} V, "
                      f"headroom comp1 {figure['comp1_headroom_v'] * 1000:.0f} mV, comp2 {figure['comp2_headroom_v'] * 1000:.0f} mV, "
                      f"largest terminal voltage {figure['largest_terminal_v']:.3f} V ({figure['largest_at']})")
    print(f"sizes: supply way chosen: {study['chosen']}" + ("" if study["chosen_passes"] else " (no way passes both rules)"))
    for corner, peaks in sizes["rails"].items():
        for peak, rail in peaks.items():
            predicted = rail["predicted"]
            print(f"sizes: rails {corner} at {peak} V peak: VDDQ {predicted['vddq_v']:.3f} V, "
                  f"VSSQ {predicted['vssq_v']:.3f} V predicted")
    for cell in ("reference", "clamp", "comp1", "comp2", "switch_p", "switch_n"):
        for name, value in sizes.get(cell, {}).get("predictions", {}).items():
            for corner, figure in (value.items() if isinstance(value, dict) else [("", value)]):
                print(f"sizes: {cell}.{name}{'.' + corner if corner else ''} = {figure}")
    for cell in ("comp1", "comp2"):
        if cell not in sizes:
            continue
        predictions = sizes[cell]["predictions"]
        for corner, by_peak in predictions["headroom_v"].items():
            least = predictions["least_input_peak_v"][corner]
            said = ", ".join(f"{room * 1000:.0f} mV at {peak} V peak" for peak, room in by_peak.items())
            print(f"sizes: {cell} at {corner}: headroom {said}; least input peak "
                  + (f"{least:.3f} V" if least is not None else "above the highest peak studied"))
    if "reference" in sizes:
        unit = sizes["reference"]["unit"]
        print(f"sizes: bias unit {unit['unit_na']} nA at tt, worst predicted supply or pause drain "
              f"{unit['worst_na']:.1f} nA against a budget of {unit['budget_na']:.0f} nA")
        for corner, figure in sizes["supply_current"].items():
            print(f"sizes: supply current at {corner}: {figure['total_na']:.1f} nA predicted")
        for corner, levels in sizes["pause"]["levels"].items():
            for level, figure in levels.items():
                print(f"sizes: pause at {corner}, {level} V: VDDQ {figure['vddq_v']:.3f} V, VSSQ {figure['vssq_v']:.3f} V, "
                      f"drain at most {figure['drain_na']:.1f} nA predicted")
    print(f"sizes: wrote {path}")


def step_netlists(args):
    sizes = read_sizes(args)
    kit = kits.kit(args.kit)
    for name, make in cells.CELLS.items():
        if name not in sizes:
            continue
        path = netlist.write(make(sizes), folder(args) / "netlists", folder(args) / "sizes.json", kit)
        print(f"netlists: wrote {path}")


def step_pumps(args):
    kits.kit(args.kit)
    limits = read_limits(args)
    sizes = pumps.run(args.kit, args.build, limits.path, args.cycles, args.workers)
    for corner, by_peak in sizes["rails"].items():
        for peak, rail in by_peak.items():
            predicted, simulated = rail["predicted"], rail["simulated"]
            print(f"pumps: {corner} at {peak} V peak: VDDQ {simulated['vddq_v']:.3f} V "
                  f"(ripple {simulated['vddq_ripple_v'] * 1000:.1f} mV, predicted {predicted['vddq_v']:.3f} V), "
                  f"VSSQ {simulated['vssq_v']:.3f} V (ripple {simulated['vssq_ripple_v'] * 1000:.1f} mV, "
                  f"predicted {predicted['vssq_v']:.3f} V)")
    print(f"pumps: wrote the simulated rails into {folder(args) / 'sizes.json'}, "
          f"{sizes['rails_bench']['cpu_s']:.1f} s of CPU")


def step_benches(args):
    kit = kits.kit(args.kit)
    if not kit.sizes("reference"):
        raise ToolError(f"kit {args.kit} has no cell benches in this release")
    limits = read_limits(args)
    record = cellbench.run(args.kit, args.build, limits.path, tuple(args.bench or cellbench.CELLS), args.workers)
    for bench, corners in record.items():
        for corner, figures in corners.items():
            said = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
            print(f"benches: {bench} at {corner}: {said}")
    print(f"benches: wrote {folder(args) / 'benches.json'}")
    failures = []
    if "reference" in record:
        failures += [f"reference {item}" for item in cellbench.reference_failures(record["reference"])]
    if "clamp" in record:
        failures += [f"clamp {item}" for item in cellbench.clamp_failures(
            record["clamp"], kit.part(kit.device(protection.PMOS)).rating_v, protection.CLAMP_LEAK_LIMIT_A * 1e9)]
    if failures:
        raise ToolError("the cell benches fail: " + "; ".join(failures))
    if "pause" in record:
        failures = cellbench.pause_failures(record["pause"], pausedeck.levels(read_sizes(args)))
        if failures:
            raise ToolError("the pause rows fail: " + "; ".join(failures))
        print(f"benches: pause rows met at every corner and level (drain at most "
              f"{cellbench.PAUSE_DRAIN_MAX_NA:g} nA, restart at least {cellbench.PAUSE_RESTART_MIN_MV:g} mV)")


def step_predict(args):
    limits = read_limits(args)
    sizes = read_sizes(args)
    kit = kits.kit(args.kit)
    peak = f"{limits.vdd('tt'):g}"
    pairs, problems = predict.run(sizes, args.pending, kit_tag(args.kit), peak)
    for pair in pairs:
        flag = "  beyond 1.3" if pair["ratio"] > predict.RATIO_LIMIT else ""
        print(f"predict: {pair['name']} at {peak} V peak: predicted {pair['predicted_v'] * 1000:.1f} mV, "
              f"pumps bench {pair['measured_v'] * 1000:.1f} mV, ratio {pair['ratio']:.2f}{flag}")
    record = {"peak_v": float(peak), "pairs": pairs}

    # Comparators, where the kit has them
    if kit.sizes("comp1"):
        slope = sizes["switch_p"]["predictions"]["crossing_slope_v_per_s"]
        # The offset runs' figures come from the committed report of make offsets, which must have
        # run on this build's comparators (design review entry 53)
        report = Path(args.offsets or f"reports/offset_{kit.tag}.txt")
        offset_found = offsets.read_report(report, kit, offsets.fingerprint(kit, limits, sizes, folder(args)))
        print(f"predict: offset sigmas from {report}, which ran on this build's comparators")
        measured, cpu = comparators.run(kit, limits, sizes, folder(args), slope, args.workers)
        for name, labels in offset_found.items():
            measured[name]["offset"] = labels
        found = predict.comparator_pairs(sizes, measured)
        print_pairs(found, 3)
        largest = sizes["comp2"]["predictions"].get("largest_input")
        for corner, crossings in measured["comp2"].get("crossings_largest", {}).items():
            print(f"predict: comp2 over one cycle at {largest['peak_v']:g} V peak at {corner}: GN crossed 0 V "
                  f"{crossings} times")
        problems += predict.check_rows(found, predict.pending_text(args.pending), kit_tag(args.kit),
                                       managed=("comp1_", "comp2_"))
        record.update({"comparators": found, "measured": measured, "comparator_cpu_s": cpu})
        print(f"predict: comparator runs took {cpu:.1f} s of CPU")

    # The reference, clamp and keep-off against their cell benches, and the whole supply current
    if kit.sizes("reference"):
        benches = cellbench.run(args.kit, args.build, limits.path, ("reference", "clamp"), args.workers)
        leaks = leaks_at_simulated_rails(kit, limits, sizes, folder(args) / "tables")
        cells_found = predict.cell_pairs(sizes, benches, measured, leaks)
        print_pairs(cells_found, 4)
        problems += predict.check_rows(cells_found, predict.pending_text(args.pending), kit_tag(args.kit),
                                       managed=("reference_", "supply_", "clamp_", "keepoff_"))
        record.update({"cells": cells_found, "benches": benches,
                       "bench_cpu_s": round(sum(figures["cpu_s"] for corners in benches.values()
                                                for figures in corners.values()), 2)})

    path = folder(args) / "predict.json"
    path.write_text(json.dumps(record, indent=2) + "\n")
    print(f"predict: wrote {path}")
    if problems:
        raise ToolError("; ".join(problems))


def print_pairs(pairs, digits):
    for pair in pairs:
        said = predict.verdict(pair)
        count, interval, flag = "", "", ""
        if "interval" in pair:
            count = f" over {pair['copies']} copies"
            interval = (f" ({predict.CONFIDENCE:.0%} interval {pair['interval'][0]:.2f} to "
                        f"{pair['interval'][1]:.2f}, trips' excess kurtosis {pair['excess_kurtosis']:.2f})")
        if said == "beyond":
            flag = f"  beyond {predict.RATIO_LIMIT}"
        elif said == "undecided":
            flag = f"  undecided at {pair['copies']} copies"
        print(f"predict: {pair['name']}: predicted {pair['predicted']:.{digits}g} {pair['unit']}, "
              f"ngspice {pair['measured']:.{digits}g} {pair['unit']}{count}, ratio {pair['ratio']:.2f}{interval}{flag}")


def leaks_at_simulated_rails(kit, limits, sizes, tables_folder):
    """The clamp's and the positive keep-off device's predicted leakage at ff_hot, at the rails
    that the pumps bench gave, where their benches hold them."""
    peak = f"{limits.vdd('tt'):g}"
    rail = sizes["rails"]["ff_hot"][peak]["simulated"]
    devices = supply.Devices(tables_folder, "ff_hot", kit)
    clamp = sizes["clamp"]["devices"]
    keepoff = sizes["keepoff"]["devices"]
    clamp_a = protection.clamp_current_a(devices[protection.PMOS], clamp["diode"], clamp["count"],
                                         rail["vddq_v"] - rail["vssq_v"])
    positive, _ = protection.keepoff_running_a(devices, keepoff["positive"], keepoff["negative"], rail,
                                               limits.vdd("tt") - supply.PAUSE_SHORT_V,
                                               sizes["quadrupler"]["devices"]["diode"])
    return {"clamp_na": clamp_a * 1e9, "keepoff_positive_na": positive * 1e9}


def step_layout(args):
    sizes = read_sizes(args)
    kit = kits.kit(args.kit)
    for name in kit.laid_out:
        make = cells.CELLS[name]
        plan = layout.build(make(sizes), folder(args) / "layout", kit)
        print(f"layout: wrote {folder(args) / 'layout' / (name + '.gds')}, {plan.width:.1f} x {plan.top:.1f} um")


def kit_tag(kit):
    return kits.kit(kit).tag


def main(argv=None):
    parser = argparse.ArgumentParser(prog="walkchargesizer")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--limits", help="limits file (default: the kit's locked specification)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core that this process may use)")
    parser.add_argument("--cycles", type=int, default=pumps.CYCLES, help="8 Hz cycles of the pumps bench")
    parser.add_argument("--bench", action="append", choices=tuple(cellbench.CELLS),
                        help="a cell bench to run (default: every one); may be given more than once")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items that predict checks")
    parser.add_argument("--offsets", help="the offset report that predict reads (default: reports/offset_TAG.txt)")
    args = parser.parse_args(argv)
    try:
        if args.step == "layout" and not kits.kit(args.kit).laid_out:
            raise ToolError(f"layout on kit {args.kit} is known but not built yet in this release")
        steps = {"model": step_model, "tables": step_tables, "sizes": step_sizes, "netlists": step_netlists, "pumps": step_pumps,
                 "benches": step_benches,
                 "predict": step_predict, "layout": step_layout}
        steps[args.step](args)
    except ToolError as error:
        print(f"walkchargesizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
