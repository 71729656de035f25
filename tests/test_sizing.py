# Sizing equations against hand calculations
import json
import math
from pathlib import Path

import pytest

from walkchargesizer import kits, sizing, spec, supply, tables
from walkchargesizer.errors import ToolError

VT27 = 8.617333e-5 * 300.15
ROOT = Path(__file__).resolve().parent.parent


def test_thermal_voltage_at_27c():
    print("kT/q at 27 C =", sizing.thermal_voltage_v(27))
    assert sizing.thermal_voltage_v(27) == pytest.approx(0.025865, rel=1e-4)


def test_slope_factor_from_gm_over_id():
    # hand: gm/ID = 25 1/V at 27 C gives n = 1 / (25 * 0.025865) = 1.5465
    assert sizing.slope_factor(25.0, 27) == pytest.approx(1.5465, rel=1e-4)
    with pytest.raises(ValueError):
        sizing.slope_factor(0.0, 27)


def test_trip_and_mirror_ratio_invert_each_other():
    # hand: n = 1.8, ratio 1.25 gives 1.8 * 0.025865 * ln 1.25 = 10.39 mV
    assert sizing.trip_v(1.25, 1.8, 27) == pytest.approx(1.8 * VT27 * math.log(1.25), rel=1e-9)
    assert sizing.trip_v(1.25, 1.8, 27) == pytest.approx(10.39e-3, abs=0.01e-3)
    assert sizing.mirror_ratio_for_trip(10.39e-3, 1.8, 27) == pytest.approx(1.25, rel=1e-3)
    # a ratio below one trips late, with IN below VOUTP
    assert sizing.trip_v(0.8, 1.8, 27) < 0
    with pytest.raises(ToolError):
        sizing.trip_v(0.0, 1.8, 27)


def test_trip_scales_with_temperature():
    assert sizing.trip_v(1.2, 1.8, 85) / sizing.trip_v(1.2, 1.8, 27) == pytest.approx(358.15 / 300.15, rel=1e-6)


def test_offset_terms_by_hand():
    # pair 11.6 / sqrt(50) = 1.6405 mV; load 1.8 / 2.0 * 11.6 / sqrt(80) = 1.1673 mV;
    # sources (2.25^2 / 2.5) * 1.8 / 2.0 * 17 / sqrt(200) = 2.025 * 0.9 * 1.2021 = 2.1908 mV
    terms = sizing.offset_terms_mv(11.6, 50, 80, 17.0, 200, 1.8, 2.0, 2.0, 1.25)
    assert terms["pair"] == pytest.approx(1.6405, rel=1e-4)
    assert terms["load"] == pytest.approx(1.1673, rel=1e-4)
    assert terms["sources"] == pytest.approx(2.1908, rel=1e-4)
    assert terms["total"] == pytest.approx(math.sqrt(1.6405 ** 2 + 1.1673 ** 2 + 2.1908 ** 2), rel=1e-4)


def test_static_current_by_hand():
    assert sizing.comparator_static_current_a(10e-9) == pytest.approx(50e-9)


def test_headroom_is_the_least_margin_less_the_floor():
    assert sizing.headroom_v({"a": 0.3, "b": 0.15}) == pytest.approx(0.05)
    assert sizing.headroom_v({"b": 0.15, "a": 0.3}) == pytest.approx(0.05)
    assert sizing.headroom_v({"a": 0.099}) < 0 < sizing.headroom_v({"a": 0.101})


def test_least_input_peak():
    # hand: -0.2 V at 0.4 V and +0.1 V at 0.7 V close at 0.4 + 0.3 * 0.2 / 0.3 = 0.6 V
    assert sizing.least_input_peak_v({0.4: -0.2, 0.7: 0.1}) == pytest.approx(0.6)
    assert sizing.least_input_peak_v({0.7: 0.1, 0.4: -0.2}) == pytest.approx(0.6)
    assert sizing.least_input_peak_v({0.4: 0.001, 0.7: 0.2}) == 0.4
    assert sizing.least_input_peak_v({0.4: -0.3, 0.7: -0.001}) == math.inf


def test_switch_resistance_from_the_tables():
    # second reading: one 10 um finger at 1.57 V of gate drive and 25 mV passes 25 mV / R
    table = tables.Table.load(built_tables(), "pfet_g5v0d10v5", "tt")
    finger = sizing.finger_ohm(table, 1.57, 0.0, 0.5)
    assert finger == pytest.approx(0.025 / table.point(10.0, 0.5, 1.57, 0.025)["id"])
    assert 500 < finger < 50000


def test_area_for_sigma():
    assert sizing.area_for_sigma_um2(12, 0.8485) == pytest.approx(200, rel=1e-3)


def test_reverse_charge_late_trip_hand_value():
    # 1 mV late on 10 ohm: 0.1 mA; Q = 0.5 * (1e-4)^2 * 108 / 14.25 = 37.9 nC
    charge = sizing.reverse_charge_c(-1e-3, 10, 98, 14.25, 0)
    assert charge == pytest.approx(0.5 * 1e-8 * 108 / 14.25, rel=1e-6)


def test_reverse_charge_early_trip_and_delay_in_both_orders():
    # early 10 mV on 400 ohm: 25 uA forward; the delay takes slope * t / 498 away
    assert sizing.reverse_charge_c(10e-3, 400, 98, 14.25, 100e-6) == 0.0
    late = sizing.reverse_charge_c(10e-3, 400, 98, 14.25, 2e-3)
    current = 10e-3 / 400 - 14.25 * 2e-3 / 498
    assert late == pytest.approx(0.5 * current ** 2 * 498 / 14.25, rel=1e-6)
    assert sizing.reverse_charge_c(-10e-3, 400, 98, 14.25, 0) > sizing.reverse_charge_c(-5e-3, 400, 98, 14.25, 0)


def test_crossing_slope_limits():
    assert sizing.crossing_slope_v_per_s(0.7, 0.0, 8) == pytest.approx(2 * math.pi * 8 * 0.7)
    assert sizing.crossing_slope_v_per_s(0.7, 0.7, 8) == 0.0


def built_tables():
    folder = ROOT / "build" / "sky130" / "tables"
    if not (folder / "build.json").is_file():
        pytest.fail(f"no tables under {folder}: run make tables first")
    return folder


def rails_table(scale=1.0):
    sizes = json.loads((ROOT / "build" / "sky130" / "sizes.json").read_text())
    rails = sizes["rails"]
    for by_peak in rails.values():
        for rail in by_peak.values():
            rail["predicted"] = {key: value * scale if key.endswith("_v") and not isinstance(value, dict) else value
                                 for key, value in rail["predicted"].items()}
    return rails


def sized(scale=1.0):
    limits = spec.load(ROOT / "signoff" / "rectifier_sky130.limits.toml")
    devices = {corner: supply.Devices(built_tables(), corner, kits.SKY130) for corner in limits.corners}
    quadrupler = json.loads((ROOT / "build" / "sky130" / "sizes.json").read_text())["quadrupler"]
    return sizing.size(limits, devices, rails_table(scale), built_tables(), quadrupler)


def test_sizes_of_the_locked_specification():
    sizes = sized()
    devices = sizes["comp1"]["devices"]
    for role, device in devices.items():
        assert device["w"] / device["nf"] >= sizing.MIN_FINGER_UM, role
        assert device["l"] <= kits.SKY130.longest_um("nmos", "pmos"), role
    predictions = sizes["comp1"]["predictions"]
    assert set(predictions["early_turnoff_mv_by_corner"]) == {"tt", "ss_cold", "ff_hot"}
    # SKY130 has no hysteresis, so its early turn-off is its turn-on
    assert not kits.SKY130.hysteresis
    assert predictions["early_turnoff_mv"] == pytest.approx(sizing.TRIP_TARGET_V * 1000, rel=0.1)
    assert predictions["turn_on_mv"] == predictions["early_turnoff_mv"]
    assert all(margin >= sizing.MARGIN_V for margin in predictions["fold_margin_v"].values())
    print("predictions:", predictions)


def test_sizing_stops_when_the_rails_leave_no_headroom():
    # The reference is sized first and needs the widest span, so it stops the step
    with pytest.raises(ToolError, match="the reference lacks span at 0.7 V peak"):
        sized(scale=0.7)


def test_comp1_stops_when_the_rails_leave_no_headroom():
    limits = spec.load(ROOT / "signoff" / "rectifier_sky130.limits.toml")
    devices = {corner: supply.Devices(built_tables(), corner, kits.SKY130) for corner in limits.corners}
    with pytest.raises(ToolError, match="comp1 has no headroom at 0.7 V peak"):
        sizing.size_comp1(limits, kits.SKY130, devices, rails_table(0.7))


def test_cascode_margin_is_its_own_body_bias():
    # second reading: at the fixed point the cascode's VGS, read with VSB equal to the margin,
    # leaves exactly that margin below the bias diode's VGS
    table = tables.Table.load(built_tables(), "pfet_g5v0d10v5", "tt")
    cascode = {"w": 20.0, "l": 1.0, "nf": 2}
    bias_vgs = table.vgs_at(7.5e-9, 1.2, 5.0, vds=None)
    margin = sizing.cascode_margin_v(table, bias_vgs, cascode, 7.5e-9)
    again = bias_vgs - table.vgs_at(3.75e-9, 20.0, 1.0, vds=0.4, vsb=margin, fingers=2)
    print(f"margin {margin * 1000:.2f} mV, read again {again * 1000:.2f} mV")
    assert again == pytest.approx(margin, abs=1e-4)
    # body bias raises the cascode's VGS, so the margin is less than with none
    assert margin < bias_vgs - table.vgs_at(3.75e-9, 20.0, 1.0, vds=0.4, vsb=0.0, fingers=2)


class Widths:
    widths_um = [1.0, 3.0, 10.0]


def test_load_mirror_keeps_its_output_inside_the_widest_finger():
    # hand: at k = 1.16 an 8 um input gives a 9.28 um output; at k = 1.278, 10 / 1.278 = 7.82,
    # so the input is 7.8 um and the output 9.97 um; both orders of ratio
    assert sizing.load_mirror(Widths(), 1.16) == {"w": 8.0, "l": 10.0, "nf": 1}
    assert sizing.load_mirror(Widths(), 1.278) == {"w": 7.8, "l": 10.0, "nf": 1}
    assert sizing.load_mirror(Widths(), 1.25)["w"] == 8.0
    assert 7.8 * 1.278 <= 10.0 < 7.9 * 1.278
