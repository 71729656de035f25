# Sizing of the keep-off path and the clamp, and the supply and pause currents
import math

from .errors import ToolError
from .pausedeck import PAUSE_LEVELS_V, PAUSE_SHORT_V
from .physics import slope_factor, thermal_voltage_v
from .supply import pause_leakage_a
from .tables import clip

# Roles of the devices that the keep-off path and the clamp use
NATIVE = "native"
NMOS = "nmos"
PMOS = "pmos"

# The supply-current row's limit, and the pause drain's (Rectifier sizer architecture, Benches)
SUPPLY_LIMIT_A = 200e-9
PAUSE_LIMIT_A = 200e-9
# The share of those limits that the sizing step spends, so that the whole block's crowbar, the
# switching of its stages, and the leakage that the tables under-read in a pause (a switch_n
# whose body is forward-biased, a flying node still settling) have room
SUPPLY_SHARE = 0.8
# The clamp's limit at the 0.7 V-peak span at ff_hot (Rectifier sizer architecture, Ratings)
CLAMP_LEAK_LIMIT_A = 1e-9
# Running leakage that each keep-off device may add to the supply current
KEEPOFF_LEAK_LIMIT_A = 1e-9
PUMP_FREQUENCY_HZ = 8.0
FLYING_F = 2.2e-6
# The reference paper's waist peak (section III, jogger test)
WAIST_PEAK_V = PAUSE_LEVELS_V[-1]

# Candidate sizes, each a finger width the tables hold
KEEPOFF_SIZES = ({"w": 1.0, "l": 20.0, "nf": 1}, {"w": 3.0, "l": 20.0, "nf": 1}, {"w": 10.0, "l": 20.0, "nf": 1},
                 {"w": 10.0, "l": 5.0, "nf": 1}, {"w": 20.0, "l": 5.0, "nf": 2}, {"w": 40.0, "l": 5.0, "nf": 4})
CLAMP_COUNTS = (3, 4, 5, 6)
CLAMP_LENGTHS_UM = (1.0, 2.0, 5.0)
CLAMP_WIDTHS_UM = (20.0, 40.0, 80.0, 160.0)



def pump_current_at_span_a(peak_v, span_v, flying_f=FLYING_F, frequency_hz=PUMP_FREQUENCY_HZ):
    """Most current that one Greinacher pump can push into its rail at half a span, with no diode
    drop: the flying capacitor swings 2 Vpk a cycle, less the rail."""
    return max(0.0, frequency_hz * flying_f * (2 * peak_v - span_v / 2))


def diode_leak_a(table, size, forward_v, vsb_v):
    """Current of a diode-connected device: forward at VGS = VDS = forward_v, or reversed at
    VGS = 0 with |forward_v| across it, each read at the table's nearest bias."""
    fingers = size.get("nf", 1)
    if forward_v > 0:
        vgs = clip(forward_v, table.diode_vgs)
        return table.diode(size["w"], size["l"], vgs, vsb=clip(vsb_v, table.vsb), fingers=fingers)["id"]
    return table.point(size["w"], size["l"], 0.0, clip(-forward_v, table.vds), vsb=clip(vsb_v, table.vsb),
                       fingers=fingers)["id"]


def keepoff_running_a(devices, positive, negative, rail, output_v):
    """Running leakage of both keep-off devices. The positive native sees VOUTP - VDDQ with its body
    on VSSQ; the negative thick NMOS is reversed by VOUTN - VSSQ with no body bias."""
    vddq, vssq = rail["vddq_v"], rail["vssq_v"]
    native = devices[NATIVE]
    forward = output_v - vddq
    vsb = (vddq if forward > 0 else output_v) - vssq
    positive_a = diode_leak_a(native, positive, forward, vsb)
    negative_a = diode_leak_a(devices[NMOS], negative, vssq - (-output_v), 0.0)
    return positive_a, negative_a


def keepoff_drops_v(devices, positive, negative, current_a, output_v):
    """VDDQ and VSSQ in a pause: each keep-off device passes the supply current forward.

    The positive native's body sits on VSSQ, so its drop is found with VSB = VDDQ - VSSQ in a
    fixed point. The negative device's body is on its gate, forward-biased by its drop; the
    tables hold no forward body bias for it, so VSB = 0 gives an upper bound on its drop.
    """
    native = devices[NATIVE]
    negative_drop = devices[NMOS].vgs_at(current_a, negative["w"], negative["l"], vds=None, fingers=negative["nf"])
    positive_drop = 0.2
    for _ in range(40):
        vsb = clip((output_v - positive_drop) - (-output_v + negative_drop), native.vsb)
        new = native.vgs_at(current_a, positive["w"], positive["l"], vds=None, vsb=vsb, fingers=positive["nf"])
        if abs(new - positive_drop) < 1e-5:
            break
        positive_drop = new
    return positive_drop, negative_drop


def size_keepoff(limits, devices, rails, supply_a):
    """The keep-off pair: each the size with the least drop in a pause at ss_cold among those whose
    running leakage stays under KEEPOFF_LEAK_LIMIT_A at every corner."""
    peak = f"{limits.vdd('tt'):g}"
    output = limits.vdd("tt") - PAUSE_SHORT_V
    candidates = {"positive": [], "negative": []}
    for size in KEEPOFF_SIZES:
        try:
            leaks = [keepoff_running_a(devices[corner], size, size, rails[corner][peak]["predicted"], output)
                     for corner in limits.corners]
            drops = keepoff_drops_v(devices["ss_cold"], size, size, supply_a["ss_cold"], output)
        except ToolError:
            continue
        for index, side in enumerate(candidates):
            candidates[side].append({"size": size, "leak_a": max(leak[index] for leak in leaks),
                                     "drop_v": drops[index]})
    return {side: dict(choose_keepoff(found, side)["size"]) for side, found in candidates.items()}


def choose_keepoff(candidates, side):
    """Of the candidates that block within KEEPOFF_LEAK_LIMIT_A, the one with the least pause drop."""
    blocking = [candidate for candidate in candidates if candidate["leak_a"] <= KEEPOFF_LEAK_LIMIT_A]
    if not blocking:
        raise ToolError(f"no {side} keep-off device blocks within {KEEPOFF_LEAK_LIMIT_A * 1e9:g} nA at every corner")
    return min(blocking, key=lambda candidate: candidate["drop_v"])


def clamp_current_a(pmos, size, count, span_v):
    """Current of a stack of count diode-connected PMOS, each in its own n-well on its source, so
    that each takes span / count with no body bias."""
    return pmos.diode(size["w"], size["l"], clip(span_v / count, pmos.diode_vgs), fingers=size["nf"])["id"]


def clamp_span_v(pmos, size, count, current_a):
    """Span across the stack at a current."""
    return count * pmos.vgs_at(current_a, size["w"], size["l"], vds=None, fingers=size["nf"])


def size_clamp(limits, devices, rails, pause_spans):
    """The clamp: among stacks that draw under the limit at the 0.7 V-peak span at ff_hot and hold
    the rated span at every corner against the pump's current there, the one that draws least at
    the waist peak's pause span at ff_hot."""
    peak = f"{limits.vdd('tt'):g}"
    hot = rails["ff_hot"][peak]["predicted"]
    running_span = hot["vddq_v"] - hot["vssq_v"]
    rating = devices["ff_hot"].part(PMOS).rating_v
    pump_a = pump_current_at_span_a(WAIST_PEAK_V, rating)
    candidates = []
    for count in CLAMP_COUNTS:
        for length in CLAMP_LENGTHS_UM:
            for width in CLAMP_WIDTHS_UM:
                size = {"w": width, "l": length, "nf": int(width // 10)}
                try:
                    leak = clamp_current_a(devices["ff_hot"][PMOS], size, count, running_span)
                    pause = clamp_current_a(devices["ff_hot"][PMOS], size, count, pause_spans["ff_hot"])
                    held = {corner: clamp_current_a(devices[corner][PMOS], size, count, rating)
                            for corner in limits.corners}
                except ToolError:
                    continue
                candidates.append({"count": count, "size": size, "leak_a": leak, "pause_a": pause, "held_a": held,
                                   "passes": leak <= CLAMP_LEAK_LIMIT_A and min(held.values()) >= pump_a})
    best = choose_clamp(candidates, running_span, rating, pump_a)
    spans = {corner: clamp_span_v(devices[corner][PMOS], best["size"], best["count"], pump_a)
             for corner in limits.corners}
    margins = {corner: clamp_rating_check(span, rating) for corner, span in spans.items()}
    if min(margins.values()) < 0:
        raise ToolError(f"the clamp passes the {rating} V rating at {pump_a * 1e6:.2f} uA: "
                        + ", ".join(f"{corner} {span:.3f} V" for corner, span in spans.items()))
    return {
        "devices": {"diode": dict(best["size"]), "count": best["count"]},
        "predictions": {
            "leak_na_at_running_span_ff_hot": round(best["leak_a"] * 1e9, 4),
            "running_span_ff_hot_v": round(running_span, 4),
            "pump_current_at_rating_ua": round(pump_a * 1e6, 3),
            "rating_v": rating,
            "span_at_pump_current_v": {corner: round(value, 4) for corner, value in spans.items()},
            "rating_margin_v": {corner: round(value, 4) for corner, value in margins.items()},
            "current_at_rating_ua": {corner: round(value * 1e6, 3) for corner, value in best["held_a"].items()},
            "pause_leak_na_ff_hot": round(best["pause_a"] * 1e9, 4),
        },
        "equations": {
            "diode": "size_clamp: least current at the waist peak's pause span among the stacks inside the window",
            "pump_current_at_rating_ua": "pump_current_at_span_a: f C (2 Vpk - span / 2), no diode drop",
            "span_at_pump_current_v": "clamp_span_v: count times one PMOS diode's VSG at that current",
        },
    }


def choose_clamp(candidates, running_span, rating, pump_a):
    """Of the stacks inside the window, the one that draws least at the waist peak's pause span,
    the fewer devices first where two draw the same."""
    passing = [candidate for candidate in candidates if candidate["passes"]]
    if not passing:
        raise ToolError(f"no clamp stack draws under {CLAMP_LEAK_LIMIT_A * 1e9:g} nA at {running_span:.3f} V at "
                        f"ff_hot and holds {rating} V against {pump_a * 1e6:.2f} uA at every corner")
    return min(passing, key=lambda candidate: (candidate["pause_a"], candidate["count"]))


def clamp_rating_check(span_v, rating_v):
    """The clamp holds the span inside the rating: the margin, negative where it does not."""
    if not (math.isfinite(span_v) and math.isfinite(rating_v)) or rating_v <= 0:
        raise ToolError(f"cannot check a span of {span_v} V against a rating of {rating_v} V")
    return rating_v - span_v


def supply_current_a(unit_a, comparator_units, reference_units, clamp_a, keepoff_a):
    """Current of the comparators and the reference, with the clamp's and the keep-off's leakage."""
    return unit_a * (comparator_units + reference_units) + clamp_a + keepoff_a


def unit_for_budget_a(budget_a, leakage_a, units, scale, cap_a, step_a=0.5e-9):
    """The largest bias unit at tt, on a step, whose current at the worst corner (unit times scale,
    for each of units) fits the budget with the leakage."""
    if units <= 0 or scale <= 0:
        raise ToolError("the unit budget needs positive units and scale")
    room = budget_a - leakage_a
    if room <= 0:
        raise ToolError(f"leakage of {leakage_a * 1e9:.1f} nA leaves no room in {budget_a * 1e9:.1f} nA")
    unit = math.floor(room / (units * scale) / step_a) * step_a
    if unit <= 0:
        raise ToolError(f"no bias unit of {step_a * 1e9:g} nA or more fits {budget_a * 1e9:.1f} nA")
    return min(unit, cap_a)


def gate_margin_v(switch_table, size, drive_v, level_v, budget_a, temp_c):
    """How far a switch's gate drive in a pause stays below the VGS at which the switch would pass
    the pause budget, and the 4 n kT/q that it must keep (Rectifier sizer architecture, Paused motion)."""
    vds = clip(level_v, switch_table.vds)
    threshold = switch_table.vgs_at(budget_a, size["w"], size["l"], vds=vds, fingers=size["nf"])
    point = switch_table.point(size["w"], size["l"], threshold, vds, fingers=size["nf"])
    needed = 4 * slope_factor(point["gm_id"], temp_c) * thermal_voltage_v(temp_c)
    return threshold - drive_v, needed


def switch_leaks_a(table, sizes, output_v):
    """Each pass switch with its gate on its output and IN at rest: VGS = 0 across the whole output.
    switch_n's body sits above its source in a pause, which the tables do not hold, so it is read
    with no body bias."""
    found = []
    for name, device in (("switch_p", PMOS), ("switch_n", NMOS)):
        size = sizes[name]["devices"]["switch"]
        found.append(table[device].point(size["w"], size["l"], 0.0, clip(output_v, table[device].vds), vsb=0.0,
                                         fingers=size["nf"])["id"])
    return tuple(found)


def pause_figures(limits, devices, sizes, unit_by_corner, comparator_units, reference_units):
    """Predicted rails and drain at each corner and pause level.

    In a pause the keep-off devices carry the supply current from VOUTP into VDDQ and from VSSQ
    into VOUTN. The comparators and the reference are taken as drawing their running current at
    every level: at the specification's peak the span left may be below what the reference needs
    with its margins, but it runs on less, so this bounds the drain from above. The negative
    pump's reverse leakage runs through VOUTN, and the clamp's through both outputs.
    """
    keepoff = sizes["keepoff"]["devices"]
    clamp = sizes["clamp"]["devices"]
    negative = sizes["quadrupler"]["devices"].get("diode_negative", sizes["quadrupler"]["devices"]["diode"])
    found = {}
    for corner in limits.corners:
        table = devices[corner]
        running_a = unit_by_corner[corner] * (comparator_units + reference_units)
        for level in PAUSE_LEVELS_V:
            output = level - PAUSE_SHORT_V
            drop_p, drop_n = keepoff_drops_v(table, keepoff["positive"], keepoff["negative"], running_a, output)
            vddq, vssq = output - drop_p, -output + drop_n
            span = vddq - vssq
            covered = span >= sizes["reference"]["predictions"]["span_needed_v"][corner]
            clamp_a = clamp_current_a(table[PMOS], clamp["diode"], clamp["count"], span)
            pump_a = pause_leakage_a(table[negative["model"]], (negative["w"], negative["l"]), vssq)
            switch_p, switch_n = switch_leaks_a(table, sizes, output)
            drain_p = running_a + clamp_a + switch_p
            drain_n = running_a + clamp_a + pump_a + switch_n
            found.setdefault(corner, {})[f"{level:g}"] = {
                "vddq_v": round(vddq, 4), "vssq_v": round(vssq, 4), "span_v": round(span, 4),
                "span_meets_reference_need": covered, "supply_na": round(running_a * 1e9, 3), "clamp_na": round(clamp_a * 1e9, 4),
                "pump_na": round(pump_a * 1e9, 4), "switch_p_na": round(switch_p * 1e9, 4),
                "switch_n_na": round(switch_n * 1e9, 4), "drain_positive_na": round(drain_p * 1e9, 3),
                "drain_negative_na": round(drain_n * 1e9, 3), "drain_na": round(max(drain_p, drain_n) * 1e9, 3)}
    return found
