# Sizing of the comparators and pass switches, and the order in which every cell is sized
import math

from . import kits, protection, reference, supply, tables
from .errors import ToolError
from .physics import slope_factor, thermal_voltage_v
from .supply import START_PEAK_V

MIN_FINGER_UM = 1.2             # narrowest finger the layout writer can wire

# Roles of the comparators' and switches' devices
NMOS = "nmos"
PMOS = "pmos"


def mirror_ratio_for_trip(trip_v, n, temp_c):
    """Load mirror ratio k that puts comp1's trip at trip_v: the pair's currents then differ by k."""
    return math.exp(trip_v / (n * thermal_voltage_v(temp_c)))


def trip_v(mirror_ratio, n, temp_c):
    """Trip point of the folded pair, IN above VOUTP, for a load mirror ratio."""
    if mirror_ratio <= 0:
        raise ToolError("the load mirror ratio must be positive")
    return n * thermal_voltage_v(temp_c) * math.log(mirror_ratio)


def area_for_sigma_um2(avt_mv_um, sigma_mv):
    return (avt_mv_um / sigma_mv) ** 2


def offset_terms_mv(avt_n_mv_um, pair_area_um2, load_area_um2, avt_p_mv_um, source_area_um2, n_pair, n_load,
                    n_source, mirror_ratio):
    """Input-referred sigma of each mismatched pair of comp1, and their root sum of squares.

    The pair enters one to one and the load mirror through the ratio of slope factors. Each
    PMOS source carries twice the fold current, so its mismatch enters (1 + k)^2 / 2k times.
    """
    pair = avt_n_mv_um / math.sqrt(pair_area_um2)
    load = n_pair / n_load * avt_n_mv_um / math.sqrt(load_area_um2)
    gain = (1 + mirror_ratio) ** 2 / (2 * mirror_ratio)
    source = gain * n_pair / n_source * avt_p_mv_um / math.sqrt(source_area_um2)
    terms = {"pair": pair, "load": load, "sources": source}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def trip_transconductance_s(tail_a, mirror_ratio, n, temp_c):
    """Net current into the output node of the folded stage per volt of input, at the trip point.

    The pair's currents stand k to 1 there, so each moves k / (1 + k)^2 of the tail per n kT/q, and
    the node takes one side's change plus k times the other's.
    """
    return tail_a * mirror_ratio / ((1 + mirror_ratio) * n * thermal_voltage_v(temp_c))


def ramp_delay_s(capacitance_f, swing_v, transconductance_s, slope_v_per_s):
    """Delay of a node that integrates a current growing linearly with the ramp past the trip:
    C V = G S t^2 / 2."""
    return math.sqrt(2 * capacitance_f * swing_v / (transconductance_s * slope_v_per_s))


def comparator_static_current_a(unit_a):
    """Current from VDDC with the switch off: the bias input, the PMOS bias diode, the two
    sources (the tail, in comp2) and the cascode bias, one unit each."""
    return 5 * unit_a


def cascode_margin_v(table, bias_vgs, cascode, unit_a, iterations=10):
    """How far the cascode bias holds a fold node from its rail: the bias diode's VGS less the
    cascode's at half the unit. The cascode's source is the fold node and its body the rail, so
    its VSB is that margin itself, found in a fixed point."""
    margin = 0.1
    for _ in range(iterations):
        vgs = table.vgs_at(unit_a / 2, cascode["w"], cascode["l"], vds=0.4, vsb=max(0.0, margin),
                           fingers=cascode["nf"])
        margin = bias_vgs - vgs
    return margin


def comp1_margins_v(devices, size, peak_v, vddc, vssc, unit_a):
    """Drain-source margin of each device of comp1's input stage, at a common mode of the peak."""
    pair = devices[NMOS]
    pmos = devices[PMOS]
    pair_w, pair_l = size["input"]["w"], size["input"]["l"]

    # The pair's source follows its gates down by one VGS at half the tail current
    vgs = 0.5
    for _ in range(20):
        vgs = pair.vgs_at(unit_a / 2, pair_w, pair_l, vds=0.4, vsb=max(0.0, peak_v - vgs - vssc))
    tail = peak_v - vgs

    # The cascode bias holds each fold node below VDDC by the difference of two VSGs
    bias = size["cg_bias"]
    cascode = size["cascode"]
    vsg_bias = pmos.vgs_at(unit_a, bias["w"], bias["l"], vds=None, fingers=bias.get("nf", 1))
    fold = vddc - cascode_margin_v(pmos, vsg_bias, cascode, unit_a)
    return {
        "tail_sink": tail - vssc,
        "pair": fold - tail,
        "sources": vddc - fold,
        "cascode_bias": (vddc - vsg_bias) - vssc,
    }


def comp2_margins_v(devices, size, peak_v, vddc, vssc, unit_a):
    """Drain-source margin of each device of comp2's input stage, at a common mode of minus the peak."""
    pair = devices[PMOS]
    nmos = devices[NMOS]
    pair_w, pair_l = size["input"]["w"], size["input"]["l"]

    # The pair's source rides one VSG above its gates, its n-well on VDDC
    vsg = 0.5
    for _ in range(20):
        vsg = pair.vgs_at(unit_a / 2, pair_w, pair_l, vds=0.4, vsb=max(0.0, vddc - (-peak_v + vsg)))
    tail = -peak_v + vsg

    # The cascode bias holds each fold node above VSSC by the difference of two VGSs
    bias, cascode = size["cg_bias"], size["cascode"]
    vgs_bias = nmos.vgs_at(unit_a, bias["w"], bias["l"], vds=None, fingers=bias.get("nf", 1))
    fold = vssc + cascode_margin_v(nmos, vgs_bias, cascode, unit_a)
    return {
        "tail_source": vddc - tail,
        "pair": tail - fold,
        "sinks": fold - vssc,
        "cascode_bias": vddc - (vssc + vgs_bias),
    }


def headroom_v(margins, floor_v=0.1):
    return min(margins.values()) - floor_v


def least_input_peak_v(headroom_by_peak):
    """Least input peak at which the headroom closes, with the rails taken linearly between two peaks."""
    (low_peak, low), (high_peak, high) = sorted(headroom_by_peak.items())
    if low >= 0:
        return low_peak
    if high < 0:
        return math.inf
    return low_peak + (high_peak - low_peak) * (-low) / (high - low)


def switch_fingers(finger_ohm, target_ohm):
    """Fingers in parallel for an on-resistance, each finger of finger_ohm."""
    if finger_ohm <= 0 or target_ohm <= 0:
        raise ToolError("switch resistances must be positive")
    return max(1, math.ceil(finger_ohm / target_ohm))


def finger_ohm(table, gate_drive_v, vsb_v, length_um, vds_v=0.025):
    """Triode resistance of one 10 um finger at a gate drive, read from the tables."""
    return vds_v / table.point(10.0, length_um, gate_drive_v, vds_v, vsb=vsb_v)["id"]


def pump_charge_c(peak_v, output_v, resistance_ohm, frequency_hz=8.0, steps=2000):
    """Charge that one cycle of the sine EMF pushes through a resistance into an output held at output_v."""
    if output_v >= peak_v:
        return 0.0
    start = math.asin(output_v / peak_v)
    span = math.pi - 2 * start
    step = span / steps
    total = sum((peak_v * math.sin(start + (i + 0.5) * step) - output_v) for i in range(steps)) * step
    return total / (2 * math.pi * frequency_hz) / resistance_ohm


def startup_cycles(peak_v, short_v, settled_v, capacitance_f, resistance_ohm, steps=50):
    """8 Hz cycles in which a switch of a given resistance closes an output from short_v below the
    peak to settled_v below it, against the 98 ohm coil."""
    if resistance_ohm == math.inf:
        return math.inf
    cycles = 0.0
    width = (short_v - settled_v) / steps
    for i in range(steps):
        output = peak_v - short_v + (i + 0.5) * width
        cycles += capacitance_f * width / pump_charge_c(peak_v, output, resistance_ohm + 98.0)
    return cycles


def reverse_charge_c(trip_v, r_switch_ohm, r_source_ohm, slope_v_per_s, delay_s):
    """Charge back through the switch after the crossing: zero when the early trip outlasts the delay."""
    loop = r_source_ohm + r_switch_ohm
    current_at_off = trip_v / r_switch_ohm - slope_v_per_s * delay_s / loop
    if current_at_off >= 0:
        return 0.0
    return 0.5 * current_at_off ** 2 * loop / slope_v_per_s


def crossing_slope_v_per_s(vpk_v, vout_v, frequency_hz):
    """Rate at which the EMF falls through the output after the peak."""
    return 2 * math.pi * frequency_hz * vpk_v * math.sqrt(max(0.0, 1 - (vout_v / vpk_v) ** 2))


def hysteresis_finger(load, share, longest_um):
    """The mirror finger that adds share of the load diode's current to the output while the switch
    is open: as wide as that share of the diode at its length, or the narrowest finger made longer
    where that would be narrower."""
    width = load["w"] * share
    if width >= MIN_FINGER_UM:
        return {"w": round(width, 2), "l": load["l"], "nf": 1}
    length = math.ceil(load["l"] * MIN_FINGER_UM / width * 2) / 2
    if length > longest_um:
        raise ToolError(f"the hysteresis finger needs {length} um, longer than the tables' {longest_um} um")
    return {"w": MIN_FINGER_UM, "l": length, "nf": 1}


def finger_share(load, finger):
    """The finger's current over the load diode's, by W/L."""
    return (finger["w"] / finger["l"]) / (load["w"] / load["l"])


def size_load_mirror(kit, table, n_pair, sizes, longest_um):
    """The load mirror's input for the designed turn-on, its output for the early turn-off, and on a
    kit with hysteresis the finger and its switch; returns the output's ratio and the input."""
    ratio_on = mirror_ratio_for_trip(TRIP_TARGET_V, n_pair, 27)
    ratio = mirror_ratio_for_trip(EARLY_TURNOFF_V if kit.hysteresis else TRIP_TARGET_V, n_pair, 27)
    load = sizes["load"] = load_mirror(table, ratio_on)
    if kit.hysteresis:
        sizes["load_hysteresis"] = hysteresis_finger(load, ratio_on - ratio, longest_um)
        sizes["hysteresis_switch"] = {"w": MIN_FINGER_UM, "l": 1.0, "nf": 1}
    return ratio, load


def hysteresis_equations(kit):
    """The equation note of the hysteresis finger, on a kit that has one."""
    if not kit.hysteresis:
        return {}
    return {"load_hysteresis": "mirror_ratio_for_trip, hysteresis_finger: the finger that the output switches in "
                               "while the switch is open, for the designed turn-on"}


def load_mirror(table, ratio, width_um=8.0, length_um=10.0):
    """The load mirror's input device: 8 um wide, or narrower where the output, ratio times as
    wide, would need a wider finger than the tables hold."""
    widest = float(table.widths_um[-1])
    return {"w": min(width_um, math.floor(widest / ratio * 10) / 10), "l": length_um, "nf": 1}


# Trip targets and the least drain-source margin of the input stage. The switch closes at the
# turn-on and opens at the early turn-off. On a kit with hysteresis a mirror finger that the output
# switches in while the switch is open holds the turn-on above the turn-off (design review entry
# 50): at the turn-on the switch's drop is about 0.75 of the overdrive, so the turn-off must lie
# below 0.75 of it. Without, both lie at the turn-on
TRIP_TARGET_V = 8e-3
EARLY_TURNOFF_V = 3e-3
PAIR_SIGMA_MV = 1.7
MARGIN_V = 0.1
CG_BIAS_LENGTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0)
# A wider cascode sits further from the bias diode's VGS, for a kit whose longest bias diode
# leaves the fold nodes short of their margin
CASCODES = ({"w": 20.0, "l": 1.0, "nf": 2}, {"w": 40.0, "l": 1.0, "nf": 4})


def shortest_cascode_bias(margins_of, devices, sizes, rails, peak, unit_a, fold, longest_um):
    """The shortest cascode-bias diode that keeps every fold node MARGIN_V from its rail at every
    corner, on the narrowest cascode for which one does."""
    key = f"{peak:g}"
    margins = {}
    for cascode in CASCODES:
        sizes["cascode"] = dict(cascode)
        for length in (length for length in CG_BIAS_LENGTHS_UM if length <= longest_um):
            sizes["cg_bias"] = {"w": 1.2, "l": length, "nf": 1}
            margins = {corner: margins_of(devices[corner], sizes, peak, rails[corner][key]["predicted"]["vddq_v"],
                                          rails[corner][key]["predicted"]["vssq_v"], per_corner(unit_a, corner))
                       for corner in rails}
            if all(margin[fold] >= MARGIN_V for margin in margins.values()):
                return margins
    return margins


def per_corner(unit, corner):
    """A bias unit that is one value for every corner, or a dict of one for each."""
    return unit[corner] if isinstance(unit, dict) else unit


def headroom_by_corner(name, margins_of, devices, sizes, rails, peak, unit_a):
    """Headroom at both peaks and the least input peak at every corner; stops when 0.7 V has none.
    unit_a is one bias unit, or one for each corner."""
    key = f"{peak:g}"
    headroom, least_peak = {}, {}
    for corner, by_peak in rails.items():
        by = {}
        for peak_key, rail in by_peak.items():
            found = margins_of(devices[corner], sizes, float(peak_key), rail["predicted"]["vddq_v"],
                               rail["predicted"]["vssq_v"], per_corner(unit_a, corner))
            by[float(peak_key)] = headroom_v(found)
        headroom[corner] = {f"{value:g}": round(room, 4) for value, room in by.items()}
        least_peak[corner] = least_input_peak_v(by)
    short = [corner for corner, by in headroom.items() if by[key] < 0]
    if short:
        raise ToolError(f"{name} has no headroom at {peak:g} V peak at {', '.join(short)}: "
                        + ", ".join(f"{corner} {headroom[corner][key] * 1000:.0f} mV" for corner in short))
    return headroom, least_peak


def rail_spans_v(rails, peak):
    """VDDQ - VSSQ that the supply study predicts at each corner at one peak."""
    key = f"{peak:g}"
    return {corner: by_peak[key]["predicted"]["vddq_v"] - by_peak[key]["predicted"]["vssq_v"]
            for corner, by_peak in rails.items()}


def comparator_predictions(limits, devices, sizes, unit_a, ratio, n_pair, sign, terms, headroom, least_peak,
                           margins, fold, stage_device, slope, spans):
    """The predictions that both comparators report; sign is +1 where IN trips above its output's
    rail, -1 where below. ratio is the load mirror's with the switch closed, and the hysteresis
    finger adds its share while the switch is open. spans holds the rails' span at each corner."""
    finger = sizes.get("load_hysteresis")
    ratio_on = ratio + (finger_share(sizes["load"], finger) if finger else 0.0)
    return {
        "early_turnoff_mv": round(sign * trip_v(ratio, n_pair, 27) * 1000, 2),
        "early_turnoff_mv_by_corner": {name: round(sign * trip_v(ratio, n_pair, corner["temp"]) * 1000, 2)
                                       for name, corner in limits.corners.items()},
        "turn_on_mv": round(sign * trip_v(ratio_on, n_pair, 27) * 1000, 2),
        "turn_on_mv_by_corner": {name: round(sign * trip_v(ratio_on, n_pair, corner["temp"]) * 1000, 2)
                                 for name, corner in limits.corners.items()},
        "offset_sigma_mv": round(terms["total"], 3),
        "offset_terms_mv": {name: round(value, 3) for name, value in terms.items() if name != "total"},
        "static_current_na": round(comparator_static_current_a(per_corner(unit_a, "tt")) * 1e9, 2),
        "static_current_na_by_corner": {name: round(comparator_static_current_a(per_corner(unit_a, name)) * 1e9, 2)
                                        for name in limits.corners},
        "headroom_v": headroom,
        "least_input_peak_v": {corner: (round(value, 3) if math.isfinite(value) else None)
                               for corner, value in least_peak.items()},
        "fold_margin_v": {corner: round(margin[fold], 4) for corner, margin in margins.items()},
        "delay_us": {name: round(1e6 * output_node_delay(devices, sizes, stage_device, "stage1",
                                                         per_corner(unit_a, name), ratio, n_pair, corner["temp"],
                                                         slope, name, spans[name]), 1)
                     for name, corner in limits.corners.items()},
    }


def size_comp1(limits, kit, devices, rails, unit_by_corner=None):
    """comp1: an NMOS pair folded into PMOS common-gate devices, sized from the tables and the rails,
    on the reference's current at each corner (unit_by_corner), or on the kit's unit at every one."""
    unit_by_corner = unit_by_corner or dict.fromkeys(limits.corners, kit.unit_bias_a)
    unit_a = unit_by_corner["tt"]
    peak = limits.vdd("tt")
    key = f"{peak:g}"
    tt = devices["tt"]
    nmos, pmos = tt[NMOS], tt[PMOS]
    avt_n, avt_p = tables.avt(tt.folder, kit.device(NMOS)), tables.avt(tt.folder, kit.device(PMOS))
    longest = kit.longest_um(NMOS, PMOS)

    # Input pair for its share of the offset, in one 10 um finger
    pair_l = math.ceil(area_for_sigma_um2(avt_n, PAIR_SIGMA_MV) / 10.0 * 2) / 2
    sizes = {
        "input": {"w": 10.0, "l": pair_l, "nf": 1},
        "bias_sink": {"w": 2.0, "l": longest, "nf": 1},
        "source": {"w": 10.0, "l": longest, "nf": 1},
        "cascode": {"w": 20.0, "l": 1.0, "nf": 2},
        "starve_source": {"w": 5.0, "l": longest, "nf": 1},
        "stage1": {"w": 1.2, "l": 1.0, "nf": 1},
        "stage2": {"w": 1.2, "l": 1.0, "nf": 1},
        "starve_sink": {"w": 1.2, "l": longest, "nf": 1},
        "driver_p": {"w": 4.0, "l": 0.5, "nf": 1},
        "driver_n": {"w": 2.0, "l": 0.5, "nf": 1},
    }

    # Delays are stated on the EMF's ramp as it falls through the loaded output
    slope = crossing_slope_v_per_s(peak, kit.loaded_output_v / 2, 8.0)

    # Slope factors at the bias points, from gm/ID in the tables, at the rails the pumps give
    rail = rails["tt"][key]["predicted"]
    vsb = max(0.0, peak - 0.55 - rail["vssq_v"])
    n_pair = slope_factor(nmos.point(10.0, pair_l, nmos.vgs_at(unit_a / 2, 10.0, pair_l, vds=0.4, vsb=vsb), 0.4,
                                     vsb=vsb)["gm_id"], 27)
    ratio, load = size_load_mirror(kit, nmos, n_pair, sizes, longest)
    n_load = slope_factor(nmos.diode(load["w"], load["l"], nmos.vgs_at(unit_a / 2, load["w"], load["l"]))["gm_id"], 27)
    source = sizes["source"]
    n_source = slope_factor(pmos.point(source["w"], source["l"],
                                       pmos.vgs_at(unit_a, source["w"], source["l"], vds=0.2), 0.2)["gm_id"], 27)

    sizes["load_out"] = {"w": round(load["w"] * ratio, 1), "l": load["l"], "nf": 1}
    ratio = sizes["load_out"]["w"] / load["w"]

    # Cascode bias for the fold nodes below VDDC, then the headroom at every corner
    margins = shortest_cascode_bias(comp1_margins_v, devices, sizes, rails, peak, unit_by_corner, "sources",
                                    longest)
    headroom, least_peak = headroom_by_corner("comp1", comp1_margins_v, devices, sizes, rails, peak, unit_by_corner)

    terms = offset_terms_mv(avt_n, 10.0 * pair_l, load["w"] * load["l"], avt_p, source["w"] * source["l"],
                            n_pair, n_load, n_source, ratio)
    return {
        "devices": sizes,
        "bias": {"ibias_na": round(unit_a * 1e9, 3), "tail_na": round(unit_a * 1e9, 3), "source_na": round(unit_a * 1e9, 3),
                 "ibias_na_by_corner": {name: round(value * 1e9, 3) for name, value in unit_by_corner.items()}},
        "predictions": {
            **comparator_predictions(limits, devices, sizes, unit_by_corner, ratio, n_pair, 1, terms, headroom, least_peak,
                                     margins, "sources", NMOS, slope, rail_spans_v(rails, peak)),
            "slope_factors": {"pair": round(n_pair, 3), "load": round(n_load, 3), "source": round(n_source, 3)},
        },
        "equations": {
            "input": "area_for_sigma_um2: pair area for its share of the offset sigma, one 10 um finger",
            "load_out": "mirror_ratio_for_trip: load mirror ratio for the designed early turn-off",
            "cg_bias": "comp1_margins_v: shortest cascode-bias diode that keeps the fold nodes 100 mV below VDDC",
            "others": "fixed choices: long mirrors at 20 um for matching, minimum-size output stages",
            **hysteresis_equations(kit),
        },
    }


# Drain junction and overlap capacitance per micron of width, from the small-signal capacitance of
# SKY130 comp1's and comp2's output node D2 in ngspice (1 kHz, mid-swing) less the first stage's cgg
DRAIN_F_PER_UM = 0.5e-15


def mirror_lag_delay_s(mirror, load_out, vgs_load, vgs_stage, span_v, capacitance_f, transconductance_s,
                       slope_v_per_s, steps=400):
    """Time from the ramp's trip crossing until D2 has come from its rail to the first stage's flip,
    and D2's rate then.

    The load mirror's output current rises with its VDS, so D2 leaves its rail ahead of the trip and
    lags its DC level: C dW/dt = G S t + I(span - W) - I(VGS of the stage), W from the rail. With a
    flat mirror this is ramp_delay_s; with a steep one, about C / gds.
    """
    fingers = load_out.get("nf", 1)

    def excess(vds):
        return (mirror.point(load_out["w"], load_out["l"], vgs_load, vds, fingers=fingers)["id"]
                - mirror.point(load_out["w"], load_out["l"], vgs_load, vgs_stage, fingers=fingers)["id"])

    def rate(time, moved):
        return (transconductance_s * slope_v_per_s * time + excess(span_v - moved)) / capacitance_f

    swing = span_v - vgs_stage
    if swing <= 0:
        raise ToolError(f"the first stage's VGS ({vgs_stage:.3f} V) leaves D2 no swing on a {span_v:.3f} V span")
    time = -excess(span_v) / (transconductance_s * slope_v_per_s)

    # Midpoint steps on the integrator's delay, which the lag only shortens
    step = (ramp_delay_s(capacitance_f, swing, transconductance_s, slope_v_per_s) - time) / steps
    moved = 0.0
    for _ in range(100 * steps):
        middle = moved + rate(time, moved) * step / 2
        after = moved + rate(time + step / 2, middle) * step
        if after >= swing:
            arrival = time + step * (swing - moved) / (after - moved)
            return arrival, rate(arrival, swing)
        time, moved = time + step, max(after, 0.0)
    raise ToolError("D2 did not reach the first stage's flip on the ramp")


def output_node_delay(devices, size, stage_device, stage, unit_a, ratio, n_pair, temp_c, slope_v_per_s, corner,
                      span_v):
    """Delay from the ramp's trip crossing until the first stage's output reaches the second stage's
    threshold.

    The first stage and the load mirror share a type and a rail, so the stage flips with the
    mirror's output at one stage VGS; W1 then charges from the first stage's gm on D2's rate.
    """
    tables = devices[corner]
    table, other = tables[stage_device], tables[PMOS if stage_device == NMOS else NMOS]
    first, second = size[stage], size["stage2"]
    load = size["load"]

    # Each stage's starved load mirrors the bias diode of its own type by its width
    first_load, first_bias = ("starve_source", "source") if stage_device == NMOS else ("starve_sink", "bias_sink")
    second_load, second_bias = ("starve_sink", "bias_sink") if stage_device == NMOS else ("starve_source", "source")
    first_a = unit_a * size[first_load]["w"] / size[first_bias]["w"]
    second_a = unit_a * size[second_load]["w"] / size[second_bias]["w"]

    # D2: the first stage's gate, the mirror output's and the cascode's drains
    vgs_first = table.vgs_at(first_a, first["w"], first["l"], vds=0.5)
    first_point = table.point(first["w"], first["l"], vgs_first, 0.5)
    capacitance = first_point["cgg"] + DRAIN_F_PER_UM * (size["load_out"]["w"] + size["cascode"]["w"])
    vgs_load = table.vgs_at(unit_a / (1 + ratio), load["w"], load["l"], fingers=load.get("nf", 1))
    delay, rate = mirror_lag_delay_s(table, size["load_out"], vgs_load, vgs_first, span_v, capacitance,
                                     trip_transconductance_s(unit_a, ratio, n_pair, temp_c), slope_v_per_s)

    # W1: the second stage's gate, the first stage's and its starved load's drains
    vgs_second = other.vgs_at(second_a, second["w"], second["l"], vds=0.5)
    load_w1 = (other.point(second["w"], second["l"], vgs_second, 0.5)["cgg"]
               + DRAIN_F_PER_UM * (first["w"] + size[first_load]["w"]))
    return delay + math.sqrt(2 * load_w1 * (span_v - vgs_second) / (first_point["gm"] * rate))


def size_comp2(limits, kit, devices, rails, unit_by_corner=None):
    """comp2: a PMOS pair folded into NMOS common-gate devices, the mirror image of comp1."""
    unit_by_corner = unit_by_corner or dict.fromkeys(limits.corners, kit.unit_bias_a)
    unit_a = unit_by_corner["tt"]
    peak = limits.vdd("tt")
    key = f"{peak:g}"
    tt = devices["tt"]
    nmos, pmos = tt[NMOS], tt[PMOS]
    avt_n, avt_p = tables.avt(tt.folder, kit.device(NMOS)), tables.avt(tt.folder, kit.device(PMOS))
    longest = kit.longest_um(NMOS, PMOS)

    # PMOS pair for its share of the offset, in one 10 um finger
    pair_l = min(longest, math.ceil(area_for_sigma_um2(avt_p, PAIR_SIGMA_MV) / 10.0 * 2) / 2)
    sizes = {
        "input": {"w": 10.0, "l": pair_l, "nf": 1},
        "bias_sink": {"w": 10.0, "l": longest, "nf": 1},
        "source": {"w": 10.0, "l": longest, "nf": 1},
        "cascode": {"w": 20.0, "l": 1.0, "nf": 2},
        # The first stage's sink copies a fold sink, and its long PMOS can draw at most about half
        # of the load diode's current, which never exceeds that sink's: as VDDC collapses with
        # the sinks still biased, W1 stays low and GN on VOUTN (design review entry 25)
        "stage1": {"w": 1.2, "l": 3.0, "nf": 1},
        "starve_sink": {"w": 10.0, "l": longest, "nf": 1},
        "stage2": {"w": 1.2, "l": 2.0, "nf": 1},
        "starve_source": {"w": 5.0, "l": longest, "nf": 1},
        # The pull-up draws from VDDC, and W2 can pass slowly through the driver's middle at an
        # edge; a narrow long device holds that crowbar to about a microamp (design review entry 58)
        "driver_p": {"w": 1.2, "l": 10.0, "nf": 1},
        "driver_n": {"w": 2.0, "l": 0.5, "nf": 1},
    }

    slope = crossing_slope_v_per_s(peak, kit.loaded_output_v / 2, 8.0)

    # Slope factors at the bias points, from gm/ID in the tables
    rail = rails["tt"][key]["predicted"]
    vsb = max(0.0, rail["vddq_v"] - (-peak + 0.8))
    n_pair = slope_factor(pmos.point(10.0, pair_l, pmos.vgs_at(unit_a / 2, 10.0, pair_l, vds=0.4, vsb=vsb), 0.4,
                                     vsb=vsb)["gm_id"], 27)
    ratio, load = size_load_mirror(kit, pmos, n_pair, sizes, longest)
    n_load = slope_factor(pmos.diode(load["w"], load["l"], pmos.vgs_at(unit_a / 2, load["w"], load["l"]))["gm_id"], 27)
    sink = sizes["bias_sink"]
    n_sink = slope_factor(nmos.point(sink["w"], sink["l"], nmos.vgs_at(unit_a, sink["w"], sink["l"], vds=0.2), 0.2)["gm_id"],
                          27)

    sizes["load_out"] = {"w": round(load["w"] * ratio, 1), "l": load["l"], "nf": 1}
    ratio = sizes["load_out"]["w"] / load["w"]
    # Without hysteresis the loop chatters at every edge, so the pull-up takes a bias source too
    if not kit.hysteresis:
        sizes["pullup_limit"] = pullup_limit(sizes["source"])

    # Cascode bias for the fold nodes above VSSC, then the headroom at every corner
    margins = shortest_cascode_bias(comp2_margins_v, devices, sizes, rails, peak, unit_by_corner, "sinks",
                                    longest)
    headroom, least_peak = headroom_by_corner("comp2", comp2_margins_v, devices, sizes, rails, peak, unit_by_corner)

    terms = offset_terms_mv(avt_p, 10.0 * pair_l, load["w"] * load["l"], avt_n, sink["w"] * sink["l"],
                            n_pair, n_load, n_sink, ratio)
    return {
        "devices": sizes,
        "bias": {"ibias_na": round(unit_a * 1e9, 3), "tail_na": round(unit_a * 1e9, 3), "sink_na": round(unit_a * 1e9, 3),
                 "ibias_na_by_corner": {name: round(value * 1e9, 3) for name, value in unit_by_corner.items()}},
        "predictions": {
            **comparator_predictions(limits, devices, sizes, unit_by_corner, ratio, n_pair, -1, terms, headroom, least_peak,
                                     margins, "sinks", PMOS, slope, rail_spans_v(rails, peak)),
            "slope_factors": {"pair": round(n_pair, 3), "load": round(n_load, 3), "sink": round(n_sink, 3)},
        },
        "equations": {
            "input": "area_for_sigma_um2: pair area for its share of the offset sigma, one 10 um finger",
            "load_out": "mirror_ratio_for_trip: load mirror ratio for the designed early turn-off, IN below VOUTN",
            "cg_bias": "comp2_margins_v: shortest cascode-bias diode that keeps the fold nodes 100 mV above VSSC",
            "others": "fixed choices: long mirrors at 20 um for matching, minimum-size output stages",
            **hysteresis_equations(kit),
            **({} if kit.hysteresis else {"pullup_limit": "pullup_limit: a copy of the bias source at a quarter "
                                                          "of its length, about four units, in series with the "
                                                          "driver's pull-up"}),
        },
    }


# Units of bias that the source in series with comp2's pull-up passes, by its length
PULLUP_LIMIT_UNITS = 4


def pullup_limit(source):
    """The source that bounds the current with which comp2's driver lifts GN: the bias source's
    width at a quarter of its length, so about four units in weak inversion."""
    return {"w": source["w"], "l": round(source["l"] / PULLUP_LIMIT_UNITS, 2), "nf": 1}


# The reverse-charge window of the Rectifier sizer architecture (section Operating figures)
# is 300 ohm to 500 ohm
SWITCH_OHM = 400.0
SWITCH_LENGTH_UM = 0.5
OUTPUT_F = 47e-6


def size_switch(limits, devices, rails, comparator, polarity):
    """A pass switch of 10 um fingers for the on-resistance target at full gate drive on the rails at tt,
    and its cycles to close the startup bench's pre-charge at the start peak and ss_cold."""
    peak = limits.vdd("tt")
    key = f"{peak:g}"
    device = PMOS if polarity < 0 else NMOS

    def drive(corner, peak_key):
        rail = rails[corner][peak_key]["predicted"]
        if polarity < 0:
            # GP at VSSC, the source at IN near +Vpk, the n-well on VOUTP
            return float(peak_key) - rail["vssq_v"], 0.0
        # GN at VDDC, the source at IN near -Vpk, the body on VSSQ
        return rail["vddq_v"] + float(peak_key), max(0.0, -float(peak_key) - rail["vssq_v"])

    vgs, vsb = drive("tt", key)
    finger = finger_ohm(devices["tt"][device], vgs, vsb, SWITCH_LENGTH_UM)
    nf = switch_fingers(finger, SWITCH_OHM)
    predictions = {"on_resistance_ohm": round(finger / nf, 1), "gate_drive_v": round(vgs, 3)}

    # Start: the comparator must work at the start peak, or the switch never closes
    start = f"{START_PEAK_V:g}"
    cycles = {}
    for corner in rails:
        if comparator["predictions"]["headroom_v"][corner][start] < 0:
            cycles[corner] = None
            continue
        vgs_start, vsb_start = drive(corner, start)
        resistance = finger_ohm(devices[corner][device], vgs_start, vsb_start, SWITCH_LENGTH_UM) / nf
        cycles[corner] = round(startup_cycles(START_PEAK_V, 0.05, 0.03, OUTPUT_F, resistance), 1)
    predictions["startup_cycles"] = cycles
    return {
        "devices": {"switch": {"w": 10.0 * nf, "l": SWITCH_LENGTH_UM, "nf": nf}},
        "predictions": predictions,
        "equations": {"switch": "switch_fingers, finger_ohm: on-resistance at full gate drive on the rails, from the tables",
                      "startup_cycles": "startup_cycles: cycles to close 50 mV to 30 mV short of the start peak on 47 uF"},
    }


# Bias units drawn from VDDC: each comparator's five, and the reference's two branches
COMPARATOR_UNITS = 2 * 5
REFERENCE_UNITS = 2


def size(limits, devices, rails, tables_folder, quadrupler):
    """Every cell that the kit sizes in this release: the keep-off path and the clamp, the reference
    and the bias unit that the supply current allows, the comparators and switches on that unit,
    and the pause predictions. A kit whose reference is not sized yet takes its own unit at every
    corner for the comparators and switches alone."""
    kit = kits.kit(limits.kit)
    if not kit.sizes("comp1"):
        raise ToolError(f"sizing of the comparators on {limits.kit} is not built yet")
    if not kit.sizes("reference"):
        return size_comparators(limits, kit, devices, rails, dict.fromkeys(limits.corners, kit.unit_bias_a))
    units = COMPARATOR_UNITS + REFERENCE_UNITS
    peak = limits.vdd("tt")
    key = f"{peak:g}"

    # The reference at the largest unit gives each corner's current as a share of tt's
    trial = reference.size_reference(limits, devices, tables_folder, kit.unit_bias_a, rails, kit.resistor_width_um)
    scale = {corner: value / trial["predictions"]["current_na"]["tt"]
             for corner, value in trial["predictions"]["current_na"].items()}
    most_a = {corner: kit.unit_bias_a * units * value for corner, value in scale.items()}

    # The largest input that the devices' ratings allow, before the clamp
    pump = quadrupler["devices"]["diode"]
    way, pump_sizes = supply.chosen_pumps(kit, quadrupler)
    ratings = dict(protection.largest_input_v(kit, way, devices, pump_sizes, peak), peak_v=peak)
    largest = ratings["largest_input_v"]
    levels = (peak, largest)

    # The keep-off pair, and the clamp for the span that it leaves in a pause at the largest input
    keepoff = {"devices": protection.size_keepoff(limits, devices, rails, most_a, pump)}
    top = largest - supply.PAUSE_SHORT_V
    pause_spans, pause_vssq = {}, {}
    for corner in limits.corners:
        drop_p, drop_n = protection.keepoff_drops_v(devices[corner], keepoff["devices"]["positive"],
                                                    keepoff["devices"]["negative"], most_a[corner], top, pump)
        pause_spans[corner] = 2 * top - drop_p - drop_n
        pause_vssq[corner] = -top + drop_n
    rating = devices["ff_hot"].part(protection.PMOS).rating_v
    bounds = protection.pump_bounds_a(limits, devices, way, pump_sizes, largest, rating)
    clamp = protection.size_clamp(limits, devices, rails, pause_spans, largest, bounds)

    # Leakage at ff_hot, running and in a pause at the largest input, and the unit that fits both
    hot = rails["ff_hot"][key]["predicted"]
    keepoff_a = sum(protection.keepoff_running_a(devices["ff_hot"], keepoff["devices"]["positive"],
                                                 keepoff["devices"]["negative"], hot, peak - supply.PAUSE_SHORT_V,
                                                 pump))
    clamp_a = clamp["predictions"]["leak_na_at_running_span_ff_hot"] * 1e-9
    negative = quadrupler["devices"].get("diode_negative", quadrupler["devices"]["diode"])
    pump_pause_a = supply.pause_leakage_a(devices["ff_hot"][negative["model"]], (negative["w"], negative["l"]),
                                          pause_vssq["ff_hot"])
    pause_leak_a = clamp["predictions"]["pause_leak_na_ff_hot"] * 1e-9 + pump_pause_a
    leakage = max(keepoff_a + clamp_a, pause_leak_a)
    budget = protection.SUPPLY_SHARE * min(protection.SUPPLY_LIMIT_A, protection.PAUSE_LIMIT_A)
    first = protection.unit_for_budget_a(budget, leakage, units, scale["ff_hot"], kit.unit_bias_a)

    # Step the unit down until the supply current at ff_hot and every predicted pause drain,
    # switch leakage included, fit the budget
    unit = first
    while True:
        found = size_at_unit(limits, kit, devices, rails, tables_folder,
                             dict(quadrupler=quadrupler, keepoff=keepoff, clamp=clamp, levels=levels), unit)
        worst = max([found["supply_current"]["ff_hot"]["total_na"]]
                    + [figure["drain_na"] for levels in found["pause"]["levels"].values() for figure in levels.values()])
        if worst <= budget * 1e9:
            break
        unit = round(unit - UNIT_STEP_A, 12)
        if unit <= 0:
            raise ToolError(f"no bias unit fits {budget * 1e9:.0f} nA of supply and pause drain")
    found["reference"]["unit"] = {
        "unit_na": round(unit * 1e9, 3), "first_na": round(first * 1e9, 3), "budget_na": round(budget * 1e9, 2),
        "leakage_na": round(leakage * 1e9, 3), "units": units, "scale_ff_hot": round(scale["ff_hot"], 4),
        "worst_na": round(worst, 3),
        "equation": "unit_for_budget_a gives the first unit, the largest on a 0.5 nA step whose ff_hot current, "
                    "12 units, fits the budget with the leakage known before the switches are sized; the unit then "
                    "steps down until the supply current at ff_hot and every pause drain fit"}
    found["comp2"]["predictions"]["largest_input"] = largest_input_supply(
        limits, devices, way, pump_sizes, largest, found["comp2"]["predictions"]["static_current_na_by_corner"])
    found["ratings"] = dict(ratings, equation="largest_input_v: the highest peak on a 10 mV step, up to the "
                                              "reference paper's waist level, at which the pump diodes, the positive "
                                              "keep-off device and the devices between IN and an output stay inside "
                                              "their ratings at every corner")
    return found


UNIT_STEP_A = 0.5e-9


def largest_input_supply(limits, devices, way, pump_sizes, largest_v, static_na):
    """comp2's mean current over a cycle at the largest input, with the rails that the pumps give
    there. The bias does not follow the peak, the switch is open for all but a few milliseconds of
    the cycle, and the driver's pull-up passes current only while GN rises, so the prediction is
    the static current at each corner."""
    rails = {}
    for corner in limits.corners:
        found = supply.rails(way, devices[corner], largest_v, pump_sizes)
        rails[corner] = {"vddq_v": round(found["vddq_v"], 4), "vssq_v": round(found["vssq_v"], 4)}
    return {"peak_v": largest_v, "rails_v": rails, "supply_na_by_corner": dict(static_na),
            "equation": "static_current_a at each corner; supply.rails at the largest input for the bench's rails"}


def size_comparators(limits, kit, devices, rails, unit_by_corner):
    """Both comparators on a bias unit at each corner, and each switch with its reverse charge."""
    peak = limits.vdd("tt")
    comp1 = size_comp1(limits, kit, devices, rails, unit_by_corner)
    comp2 = size_comp2(limits, kit, devices, rails, unit_by_corner)
    found = {"comp1": comp1, "comp2": comp2}
    slope = crossing_slope_v_per_s(peak, kit.loaded_output_v / 2, 8.0)
    for name, comparator, polarity in (("switch_p", comp1, -1), ("switch_n", comp2, 1)):
        switch = size_switch(limits, devices, rails, comparator, polarity)
        trip = abs(comparator["predictions"]["early_turnoff_mv"]) / 1000
        delay = comparator["predictions"]["delay_us"]["tt"] * 1e-6
        charge = reverse_charge_c(trip, switch["predictions"]["on_resistance_ohm"], 98.0, slope, delay)
        switch["predictions"]["crossing_slope_v_per_s"] = round(slope, 2)
        switch["predictions"]["reverse_charge_nc"] = round(charge * 1e9, 3)
        found[name] = switch
    return found


def size_at_unit(limits, kit, devices, rails, tables_folder, fixed, unit):
    """The reference, comparators and switches at one bias unit, with the supply-current and pause
    predictions; fixed holds the quadrupler, keep-off and clamp sizes, which no unit changes."""
    peak = limits.vdd("tt")
    bias = reference.size_reference(limits, devices, tables_folder, unit, rails, kit.resistor_width_um)
    short = [corner for corner, room in bias["predictions"]["headroom_v"].items() if room < 0]
    if short:
        raise ToolError(f"the reference lacks span at {peak:g} V peak at {', '.join(short)}: "
                        + ", ".join(f"{corner} {bias['predictions']['headroom_v'][corner] * 1000:.0f} mV" for corner in short))
    unit_by_corner = {corner: value * 1e-9 for corner, value in bias["predictions"]["current_na"].items()}
    found = {"reference": bias, **size_comparators(limits, kit, devices, rails, unit_by_corner)}
    found.update(keepoff=fixed["keepoff"], clamp=fixed["clamp"])
    found["supply_current"] = supply_current_predictions(limits, devices, rails, dict(found, quadrupler=fixed["quadrupler"]),
                                                         unit_by_corner)
    found["pause"] = pause_predictions(limits, devices, dict(found, quadrupler=fixed["quadrupler"]), unit_by_corner,
                                       fixed["levels"])
    return found


def supply_current_predictions(limits, devices, rails, found, unit_by_corner):
    """Comparators, reference, clamp and keep-off at each corner at the specification's peak; the
    caller holds ff_hot to the budget."""
    key = f"{limits.vdd('tt'):g}"
    output = limits.vdd("tt") - supply.PAUSE_SHORT_V
    keepoff = found["keepoff"]["devices"]
    clamp = found["clamp"]["devices"]
    figures = {}
    for corner in limits.corners:
        rail = rails[corner][key]["predicted"]
        positive, negative = protection.keepoff_running_a(devices[corner], keepoff["positive"], keepoff["negative"],
                                                          rail, output, found["quadrupler"]["devices"]["diode"])
        clamp_a = protection.clamp_current_a(devices[corner][protection.PMOS], clamp["diode"], clamp["count"],
                                             rail["vddq_v"] - rail["vssq_v"])
        total = protection.supply_current_a(unit_by_corner[corner], COMPARATOR_UNITS, REFERENCE_UNITS, clamp_a,
                                            positive + negative)
        figures[corner] = {"comparators_na": round(unit_by_corner[corner] * COMPARATOR_UNITS * 1e9, 3),
                           "reference_na": round(unit_by_corner[corner] * REFERENCE_UNITS * 1e9, 3),
                           "clamp_na": round(clamp_a * 1e9, 5), "keepoff_positive_na": round(positive * 1e9, 5),
                           "keepoff_negative_na": round(negative * 1e9, 5), "total_na": round(total * 1e9, 3)}
    return figures


def pause_predictions(limits, devices, found, unit_by_corner, levels):
    """The pause rails and drain at each corner and level, and the switches' gate margins at ff_hot."""
    figures = protection.pause_figures(limits, devices, found, unit_by_corner, COMPARATOR_UNITS, REFERENCE_UNITS,
                                       levels)
    margins = {}
    for name, device in (("switch_p", PMOS), ("switch_n", NMOS)):
        size = found[name]["devices"]["switch"]
        # The pull devices hold each gate on its switch's output, so the gate drive in a pause is 0 V
        margin, needed = protection.gate_margin_v(devices["ff_hot"][device], size, 0.0,
                                                  limits.vdd("tt") - supply.PAUSE_SHORT_V,
                                                  protection.PAUSE_LIMIT_A, limits.corners["ff_hot"]["temp"])
        if margin < needed:
            raise ToolError(f"{name}'s gate in a pause is {margin * 1000:.0f} mV below the VGS that drains "
                            f"{protection.PAUSE_LIMIT_A * 1e9:.0f} nA at ff_hot, short of 4 n kT/q = {needed * 1000:.0f} mV")
        margins[name] = {"margin_v": round(margin, 4), "needed_v": round(needed, 4)}
    return {"levels": figures, "gate_margin_ff_hot": margins,
            "equations": {"levels": "pause_figures: keep-off drops at the supply current, the comparators and the "
                                    "reference at their running current (an upper bound), the clamp, the "
                                    "negative pump and the switches at VGS = 0",
                          "gate_margin_ff_hot": "gate_margin_v: VGS that passes 200 nA less the pause drive, "
                                                "against 4 n kT/q"}}
