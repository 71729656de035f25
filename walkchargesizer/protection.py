# Sizing of the keep-off path and the clamp, and the supply and pause currents
import math

from .errors import ToolError
from .pausedeck import PAUSE_SHORT_V, WAIST_PEAK_V
from .physics import slope_factor, thermal_voltage_v
from .supply import pause_leakage_a, terminal_voltages
from .supply import rails as rails_model
from .tables import clip

# Roles of the devices that the keep-off path and the clamp use; the positive keep-off device
# is of the pump diodes' kind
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

# Candidate sizes, each a finger width the tables hold
KEEPOFF_SIZES = ({"w": 1.0, "l": 20.0, "nf": 1}, {"w": 3.0, "l": 20.0, "nf": 1}, {"w": 10.0, "l": 20.0, "nf": 1},
                 {"w": 1.0, "l": 10.0, "nf": 1}, {"w": 3.0, "l": 10.0, "nf": 1}, {"w": 10.0, "l": 10.0, "nf": 1},
                 {"w": 10.0, "l": 5.0, "nf": 1}, {"w": 20.0, "l": 5.0, "nf": 2}, {"w": 40.0, "l": 5.0, "nf": 4})
CLAMP_COUNTS = (3, 4, 5, 6, 7, 8)
CLAMP_PAUSE_SHARE = 0.1
CLAMP_LENGTHS_UM = (1.0, 2.0, 5.0, 10.0)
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


def positive_vsb_v(body, forward_v, anode_v, cathode_v, vssq_v):
    """Body bias of the positive keep-off device, which is of the pump diodes' kind with their body.

    On the substrate the body is VSSQ and the source is the lower terminal. In its own well the
    body sits on the cathode, so it is forward-biased by the drop and unbiased when reversed.
    """
    if body == "substrate":
        return (cathode_v if forward_v > 0 else anode_v) - vssq_v
    return -forward_v if forward_v > 0 else 0.0


def keepoff_running_a(devices, positive, negative, rail, output_v, pump):
    """Running leakage of both keep-off devices. The positive device, of the pump diodes' kind,
    sees VOUTP - VDDQ; the negative thick NMOS is reversed by VOUTN - VSSQ with no body bias."""
    vddq, vssq = rail["vddq_v"], rail["vssq_v"]
    forward = output_v - vddq
    vsb = positive_vsb_v(pump["body"], forward, output_v, vddq, vssq)
    positive_a = diode_leak_a(devices[pump["model"]], positive, forward, vsb)
    negative_a = diode_leak_a(devices[NMOS], negative, vssq - (-output_v), 0.0)
    return positive_a, negative_a


def keepoff_drops_v(devices, positive, negative, current_a, output_v, pump):
    """VDDQ and VSSQ in a pause: each keep-off device passes the supply current forward.

    The positive device's body bias depends on its drop, so the drop is found in a fixed point.
    The negative device's body is on its gate, forward-biased by its drop; the tables hold no
    forward body bias for it, so VSB = 0 gives an upper bound on its drop.
    """
    table = devices[pump["model"]]
    negative_drop = devices[NMOS].vgs_at(current_a, negative["w"], negative["l"], vds=None, fingers=negative["nf"])
    positive_drop = 0.2
    for _ in range(40):
        vsb = clip(positive_vsb_v(pump["body"], positive_drop, output_v, output_v - positive_drop,
                                  -output_v + negative_drop), table.vsb)
        new = table.vgs_at(current_a, positive["w"], positive["l"], vds=None, vsb=vsb, fingers=positive["nf"])
        if abs(new - positive_drop) < 1e-5:
            break
        positive_drop = new
    return positive_drop, negative_drop


def size_keepoff(limits, devices, rails, supply_a, pump):
    """The keep-off pair: each the size with the least drop in a pause at ss_cold among those whose
    running leakage stays under KEEPOFF_LEAK_LIMIT_A at every corner."""
    peak = f"{limits.vdd('tt'):g}"
    output = limits.vdd("tt") - PAUSE_SHORT_V
    candidates = {"positive": [], "negative": []}
    for size in KEEPOFF_SIZES:
        try:
            leaks = [keepoff_running_a(devices[corner], size, size, rails[corner][peak]["predicted"], output, pump)
                     for corner in limits.corners]
            drops = keepoff_drops_v(devices["ss_cold"], size, size, supply_a["ss_cold"], output, pump)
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


def input_rated_voltages_v(kit, way, devices, pump_sizes, peak_v):
    """At one corner and EMF peak, the largest voltage across two terminals of each device whose
    voltages grow with the input whatever the clamp does, with its rating: the pump diodes, the
    positive keep-off device between VOUTP and VDDQ, and the thick-oxide devices between IN and an
    output (each switch and every device that IN gates), which take twice the peak."""
    found = rails_model(way, devices, peak_v, pump_sizes)
    pump_v, where = terminal_voltages(kit, way, peak_v, found)
    diode_rating = kit.part(way.diode).rating_v
    thick = min(kit.part(kit.device(role)).rating_v for role in (NMOS, PMOS))
    return {f"pump diode {where}": (pump_v, diode_rating),
            f"positive keep-off device ({way.diode})": (abs(found["vddq_v"] - peak_v), diode_rating),
            "thick-oxide devices between IN and an output": (2 * peak_v, thick)}


def largest_input_v(kit, way, devices_by_corner, pump_sizes, floor_v, ceiling_v=WAIST_PEAK_V, step_mv=10):
    """The largest EMF peak, on a step from floor_v up to ceiling_v, at which every device of
    input_rated_voltages_v stays inside its rating at every corner, and the device that stops the
    next step up."""
    def worst(peak_v):
        found = []
        for corner, devices in devices_by_corner.items():
            for name, (voltage, rating) in input_rated_voltages_v(kit, way, devices, pump_sizes, peak_v).items():
                found.append((rating - voltage, name, corner, voltage, rating))
        return min(found)

    first, last = round(floor_v * 1000), round(ceiling_v * 1000)
    if first > last:
        raise ToolError(f"no input between {floor_v:g} V and {ceiling_v:g} V to rate")
    stopped = None
    for millivolts in range(last, first - 1, -step_mv):
        peak = millivolts / 1000
        margin, name, corner, voltage, rating = worst(peak)
        if margin >= 0:
            limited = (f"{stopped[1]} at {stopped[2]}: {stopped[3]:.3f} V against {stopped[4]:g} V at "
                       f"{stopped[0]:g} V peak" if stopped else "the reference paper's waist level")
            return {"largest_input_v": peak, "ceiling_v": ceiling_v, "limited_by": limited,
                    "least_margin_v": round(margin, 4), "least_margin_at": f"{name} at {corner}"}
        stopped = (peak, name, corner, voltage, rating)
    raise ToolError(f"a device passes its rating already at {floor_v:g} V peak: {stopped[1]} at {stopped[2]}, "
                    f"{stopped[3]:.3f} V against {stopped[4]:g} V")


def pump_load_at_span_a(span_of, span_v, lowest_a=1e-12, highest_a=1e-5):
    """The load at which pumps whose span falls as the load grows (span_of, a function of the
    load) give span_v, by bisection in log load. Pumps that stay below span_v even at the lowest
    load need no current held."""
    if span_of(lowest_a) <= span_v:
        return 0.0
    if span_of(highest_a) > span_v:
        raise ToolError(f"the pumps stay above {span_v:g} V at a load of {highest_a:g} A")
    low, high = math.log(lowest_a), math.log(highest_a)
    for _ in range(50):
        middle = 0.5 * (low + high)
        if span_of(math.exp(middle)) > span_v:
            low = middle
        else:
            high = middle
    return math.exp(high)


def pump_bounds_a(limits, devices, way, pump_sizes, peak_v, rating_v):
    """The current that the clamp must carry at the rated span at each corner, as a list of
    (name, function) to be tried in order: first against ideal pumps, with no diode drop, then
    against the pumps with their own diodes' drops. Each function gives the current by corner and
    the pumps' span with no load by corner, where that bound needs it."""
    def ideal():
        return dict.fromkeys(limits.corners, pump_current_at_span_a(peak_v, rating_v)), None

    def with_drops():
        current, unclamped = {}, {}
        for corner in limits.corners:
            def span_of(load_a, table=devices[corner]):
                found = rails_model(way, table, peak_v, pump_sizes, load_a)
                return found["vddq_v"] - found["vssq_v"]
            current[corner] = pump_load_at_span_a(span_of, rating_v)
            unclamped[corner] = span_of(1e-12)
        return current, unclamped

    return [("ideal pumps", ideal), ("pumps with their diodes' drops", with_drops)]


def size_clamp(limits, devices, rails, pause_spans, peak_v, bounds):
    """The clamp: among stacks that draw under the limit at the specification's span at ff_hot
    and carry at the rated span at every corner what the pumps push there at the largest input
    (peak_v), the one that draws least at that input's pause span at ff_hot.

    bounds comes from pump_bounds_a, the ideal pumps first. The first bound that some stack holds
    is taken, so the clamp holds against ideal pumps wherever a stack can.
    """
    peak = f"{limits.vdd('tt'):g}"
    hot = rails["ff_hot"][peak]["predicted"]
    running_span = hot["vddq_v"] - hot["vssq_v"]
    rating = devices["ff_hot"].part(PMOS).rating_v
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
                candidates.append({"count": count, "size": size, "leak_a": leak, "pause_a": pause, "held_a": held})
    for bound, currents in bounds:
        pump_a, unclamped = currents()
        for candidate in candidates:
            candidate["passes"] = (candidate["leak_a"] <= CLAMP_LEAK_LIMIT_A
                                   and all(candidate["held_a"][corner] >= pump_a[corner] for corner in pump_a))
        if any(candidate["passes"] for candidate in candidates):
            break
    best = choose_clamp(candidates, running_span, rating, max(pump_a.values()))
    spans = {corner: (clamp_span_v(devices[corner][PMOS], best["size"], best["count"], pump_a[corner])
                      if pump_a[corner] > 0 else unclamped[corner]) for corner in limits.corners}
    margins = {corner: clamp_rating_check(span, rating) for corner, span in spans.items()}
    if min(margins.values()) < 0:
        raise ToolError(f"the clamp passes the {rating} V rating at {peak_v:g} V peak: "
                        + ", ".join(f"{corner} {span:.3f} V" for corner, span in spans.items()))
    return {
        "devices": {"diode": dict(best["size"]), "count": best["count"]},
        "predictions": {
            "leak_na_at_running_span_ff_hot": round(best["leak_a"] * 1e9, 4),
            "running_span_ff_hot_v": round(running_span, 4),
            "largest_input_v": peak_v,
            "bound": bound,
            "pump_current_at_rating_ua": {corner: round(value * 1e6, 5) for corner, value in pump_a.items()},
            "unclamped_span_v": {corner: round(value, 4) for corner, value in (unclamped or {}).items()},
            "rating_v": rating,
            "span_at_pump_current_v": {corner: round(value, 4) for corner, value in spans.items()},
            "rating_margin_v": {corner: round(value, 4) for corner, value in margins.items()},
            "current_at_rating_ua": {corner: round(value * 1e6, 3) for corner, value in best["held_a"].items()},
            "pause_leak_na_ff_hot": round(best["pause_a"] * 1e9, 4),
        },
        "equations": {
            "diode": "size_clamp: least current at the largest input's pause span among the stacks inside the window",
            "pump_current_at_rating_ua": "pump_current_at_span_a: f C (2 Vpk - span / 2) for ideal pumps; "
                                         "pump_load_at_span_a on the supply study's rails for pumps with drops",
            "span_at_pump_current_v": "clamp_span_v: count times one PMOS diode's VSG at that current, or the "
                                      "pumps' own span where they cannot reach the rating",
        },
    }


def clamp_area_um2(candidate):
    """Gate area of a stack."""
    return candidate["count"] * candidate["size"]["w"] * candidate["size"]["l"]


def choose_clamp(candidates, running_span, rating, pump_a):
    """Of the stacks inside the window, the one that draws least at the largest input's pause span.
    Stacks within CLAMP_PAUSE_SHARE of that current draw alike, so the least gate area among them
    is taken, then the fewer devices."""
    passing = [candidate for candidate in candidates if candidate["passes"]]
    if not passing:
        raise ToolError(f"no clamp stack draws under {CLAMP_LEAK_LIMIT_A * 1e9:g} nA at {running_span:.3f} V at "
                        f"ff_hot and holds {rating} V against {pump_a * 1e6:.2f} uA at every corner")
    least = min(candidate["pause_a"] for candidate in passing)
    alike = [candidate for candidate in passing if candidate["pause_a"] <= least * (1 + CLAMP_PAUSE_SHARE)]
    return min(alike, key=lambda candidate: (clamp_area_um2(candidate), candidate["count"]))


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


def pause_figures(limits, devices, sizes, unit_by_corner, comparator_units, reference_units, levels):
    """Predicted rails and drain at each corner and pause level.

    In a pause the keep-off devices carry the supply current from VOUTP into VDDQ and from VSSQ
    into VOUTN. The comparators and the reference are taken as drawing their running current at
    every level: at the specification's peak the span left may be below what the reference needs
    with its margins, but it runs on less, so this bounds the drain from above. The negative
    pump's reverse leakage runs through VOUTN, and the clamp's through both outputs.
    """
    keepoff = sizes["keepoff"]["devices"]
    clamp = sizes["clamp"]["devices"]
    pump = sizes["quadrupler"]["devices"]["diode"]
    negative = sizes["quadrupler"]["devices"].get("diode_negative", pump)
    found = {}
    for corner in limits.corners:
        table = devices[corner]
        running_a = unit_by_corner[corner] * (comparator_units + reference_units)
        for level in levels:
            output = level - PAUSE_SHORT_V
            drop_p, drop_n = keepoff_drops_v(table, keepoff["positive"], keepoff["negative"], running_a, output, pump)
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
