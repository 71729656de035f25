# First-cut sizing of comp1 and switch_p
import math

from . import kits
from .errors import ToolError

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
MAX_LENGTH_UM = 20.0            # longest length the kit's thick-oxide model bins take
MIN_FINGER_UM = 1.2             # narrowest finger the layout writer can wire


def thermal_voltage_v(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def slope_factor(vgs_low_v, vgs_high_v, current_ratio, temp_c):
    """Subthreshold slope factor n from two gate voltages a current ratio apart."""
    if vgs_high_v <= vgs_low_v or current_ratio <= 1:
        raise ToolError("the slope factor needs a higher gate voltage at the higher current")
    return (vgs_high_v - vgs_low_v) / (thermal_voltage_v(temp_c) * math.log(current_ratio))


def weak_vgs_v(current_a, aspect, ref_vgs_v, ref_current_a, ref_aspect, n, temp_c):
    """Gate voltage in weak inversion, scaled from a reference point by current density."""
    density = (current_a / aspect) / (ref_current_a / ref_aspect)
    return ref_vgs_v + n * thermal_voltage_v(temp_c) * math.log(density)


def body_shift_v(vsb_v, gamma_sqrt_v, two_phi_v):
    return gamma_sqrt_v * (math.sqrt(two_phi_v + vsb_v) - math.sqrt(two_phi_v))


def native_slope(kit):
    device = kit.devices["nfet_05v0_nvt"]
    return slope_factor(device.vgs_10n_v, device.vgs_1u_v, 100, 27)


def native_diode_vgs_v(current_a, aspect, vsb_v, corner, kit):
    """VGS of a diode-connected native at its real body bias and at one corner."""
    device = kit.devices["nfet_05v0_nvt"]
    n = native_slope(kit)
    vgs = weak_vgs_v(current_a, aspect, device.vgs_10n_v, 10e-9, 10.0, n, 27)
    return vgs + body_shift_v(vsb_v, device.gamma_sqrt_v, device.two_phi_v) + device.corner_shift_v[corner]


def native_aspect(current_a, vsb_v, kit, margin=1.5):
    """Widest native diode whose VGS at ff_hot is still margin times 4 kT/q."""
    n = native_slope(kit)
    floor_v = margin * 4 * thermal_voltage_v(85)
    at_unit = native_diode_vgs_v(current_a, 1.0, vsb_v, "ff_hot", kit)
    return math.exp((at_unit - floor_v) / (n * thermal_voltage_v(27)))


def headroom_check(vpk_v, vdiode_v, native_vgs_ss_v, source_margin_v=0.1):
    """Margin left for the PMOS source above comp1's native stage at ss_cold; raises when none is left."""
    vddc = 2 * (vpk_v - vdiode_v)
    margin = vddc - (vpk_v + native_vgs_ss_v)
    if margin < source_margin_v:
        raise ToolError(f"comp1 has no headroom at {vpk_v:.3f} V peak: VDDC {vddc:.3f} V leaves "
                        f"{margin * 1000:.0f} mV above its native stage, {source_margin_v * 1000:.0f} mV needed")
    return margin


def area_for_sigma_um2(avt_mv_um, sigma_mv):
    return (avt_mv_um / sigma_mv) ** 2


def offset_sigma_mv(avt_p_mv_um, source_area_um2, avt_n_mv_um, sink_area_um2, fold_gain):
    """Input-referred sigma: the two matched PMOS sources, and the fold sink scaled by its share of the trip current."""
    source = avt_p_mv_um / math.sqrt(source_area_um2)
    sink = fold_gain * avt_n_mv_um / math.sqrt(sink_area_um2)
    return math.sqrt(2 * source ** 2 + sink ** 2)


def early_turnoff_mv(reference_a, input_a, fold_a, n, temp_c):
    """Trip point of the common-gate stage: IN above VOUTP by this much turns the switch on."""
    if input_a <= fold_a:
        raise ToolError("the fold sink takes all of the input branch's current")
    return 1000 * n * thermal_voltage_v(temp_c) * math.log(reference_a / (input_a - fold_a))


def switch_aspect(r_ohm, kp_a_per_v2, vsg_v, vt_v):
    """W/L of a pass switch in triode for an on-resistance."""
    if vsg_v <= vt_v:
        raise ToolError("the switch gate drive is below its threshold")
    return 1 / (kp_a_per_v2 * (vsg_v - vt_v) * r_ohm)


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


def _device(aspect, length_um, nf=1):
    width = max(MIN_FINGER_UM * nf, round(aspect * length_um, 2))
    return {"w": width, "l": length_um, "nf": nf}


def size_comp1(limits, kit):
    vpk = limits.vdd("tt")
    unit_a = kit.unit_bias_a
    vsb = vpk + 2 * (vpk - kit.quadrupler_drop_v)

    # input stage: natives with their diode held above 4 kT/q at ff_hot
    aspect = native_aspect(unit_a, vsb, kit)
    length = 2.0
    native = {"w": round(aspect * length / 2, 0) * 2, "l": length, "nf": 2}
    vgs_ss = native_diode_vgs_v(unit_a, native["w"] / length, vsb, "ss_cold", kit)
    margin = headroom_check(vpk, kit.quadrupler_drop_v, vgs_ss)

    # matched PMOS sources sized for the offset sigma
    p, nmos = kit.devices["pfet_g5v0d10v5"], kit.devices["nfet_g5v0d10v5"]
    sigma_target = kit.offset_sigma_target_mv
    source_area = area_for_sigma_um2(p.avt_mv_um, sigma_target / math.sqrt(2))
    source_w = round(source_area / MAX_LENGTH_UM, 1)
    fold_a = kit.fold_fraction * unit_a
    input_a = kit.input_fraction * unit_a
    reference_a = kit.reference_fraction * unit_a - fold_a
    n = native_slope(kit)
    trip = early_turnoff_mv(reference_a, input_a, fold_a, n, 27)
    bias_aspect = kit.bias_sink_aspect

    def mirror_p(fraction):
        return {"w": round(source_w * fraction, 2), "l": MAX_LENGTH_UM, "nf": 1}

    def mirror_n(fraction):
        return _device(bias_aspect * fraction, MAX_LENGTH_UM)

    return_a = kit.return_sink_ratio * reference_a
    devices = {
        "input": native,
        "bias_sink": mirror_n(1.0),
        "source": mirror_p(1.0),
        "source_in": mirror_p(kit.input_fraction),
        "source_ref": mirror_p(kit.reference_fraction),
        "fold_ref": {"w": 1.2, "l": 4.0, "nf": 1},
        "fold": {"w": 4.8, "l": 4.0, "nf": 1},
        "fold_sink": mirror_n(kit.fold_fraction),
        "return_sink": mirror_n(return_a / unit_a),
        "starve_source": mirror_p(kit.starve_fraction),
        "stage1": {"w": 1.2, "l": 1.0, "nf": 1},
        "stage2": {"w": 1.2, "l": 1.0, "nf": 1},
        "starve_sink": mirror_n(kit.starve_fraction),
        "driver_p": {"w": 4.0, "l": 0.5, "nf": 1},
        "driver_n": {"w": 2.0, "l": 0.5, "nf": 1},
    }
    sink = devices["fold_sink"]
    sigma = offset_sigma_mv(p.avt_mv_um, source_w * MAX_LENGTH_UM, nmos.avt_mv_um, sink["w"] * sink["l"],
                            fold_a / (input_a - fold_a))
    static_a = unit_a * (2 + kit.input_fraction + kit.reference_fraction)
    return {
        "devices": devices,
        "bias": {"ibias_na": unit_a * 1e9, "fold_na": fold_a * 1e9, "return_sink_na": return_a * 1e9,
                 "input_branch_na": input_a * 1e9, "reference_branch_na": reference_a * 1e9},
        "predictions": {
            "early_turnoff_mv": round(trip, 2),
            "early_turnoff_mv_by_corner": {name: round(early_turnoff_mv(reference_a, input_a, fold_a, n, corner["temp"]), 2)
                                           for name, corner in limits.corners.items()},
            "offset_sigma_mv": round(sigma, 2),
            "native_vgs_ff_hot_v": round(native_diode_vgs_v(unit_a, native["w"] / length, vsb, "ff_hot", kit), 3),
            "native_vgs_ss_cold_v": round(vgs_ss, 3),
            "source_headroom_ss_cold_v": round(margin, 3),
            "static_current_na": round(static_a * 1e9, 1),
        },
        "equations": {
            "input": "native_aspect: widest native diode with VGS at ff_hot of 1.5 times 4 kT/q",
            "source": "area_for_sigma_um2: matched PMOS sources for the offset sigma target",
            "source_in": "early_turnoff_mv: input branch below the reference branch",
            "fold_sink": "early_turnoff_mv: fold current",
            "return_sink": "matched sink on VOUTP, return_sink_ratio times the current that the stage puts in",
            "others": "fixed first-cut choices of the kit table",
        },
    }


def size_switch_p(limits, kit):
    vpk = limits.vdd("tt")
    p = kit.devices["pfet_g5v0d10v5"]
    vsg = vpk + 2 * (vpk - kit.quadrupler_drop_v)
    aspect = switch_aspect(kit.switch_ohm, p.kp_a_per_v2, vsg, p.vt_strong_v)
    nf = 8
    length = 0.5
    width = round(aspect * length / nf, 1) * nf
    slope = crossing_slope_v_per_s(vpk, kit.loaded_output_v / 2, 8.0)
    return {
        "devices": {"switch": {"w": width, "l": length, "nf": nf}},
        "predictions": {"on_resistance_ohm": round(1 / (p.kp_a_per_v2 * (vsg - p.vt_strong_v) * width / length), 1),
                        "crossing_slope_v_per_s": round(slope, 2)},
        "equations": {"switch": "switch_aspect: on-resistance in the reverse-charge window of the Rectifier sizer architecture, section Operating figures"},
    }


def size(limits):
    kit = kits.kit(limits.kit)
    if not kit.built:
        raise ToolError(f"sizing on {limits.kit} is not built yet")
    comp1 = size_comp1(limits, kit)
    switch = size_switch_p(limits, kit)
    slope = switch["predictions"]["crossing_slope_v_per_s"]
    charge = reverse_charge_c(comp1["predictions"]["early_turnoff_mv"] / 1000, switch["predictions"]["on_resistance_ohm"],
                              98.0, slope, kit.first_cut_delay_s)
    switch["predictions"]["reverse_charge_nc"] = round(charge * 1e9, 3)
    return {"kit": limits.kit, "source": limits.path, "comp1": comp1, "switch_p": switch}
