# First-cut sizing equations against hand calculations
import math

import pytest

from walkchargesizer import kits, sizing, spec
from walkchargesizer.errors import ToolError

SKY130 = kits.kit("sky130")
VT27 = 8.617333e-5 * 300.15


def test_thermal_voltage_at_27c():
    print("kT/q at 27 C =", sizing.thermal_voltage_v(27))
    assert sizing.thermal_voltage_v(27) == pytest.approx(0.025865, rel=1e-4)


def test_slope_factor_of_the_native_from_the_table():
    # 0.17 V for a decade pair of 100: n = 0.17 / (0.025865 * ln 100) = 1.4272
    assert sizing.slope_factor(-0.06, 0.11, 100, 27) == pytest.approx(1.4272, rel=1e-3)


def test_slope_factor_refuses_a_falling_pair():
    with pytest.raises(ToolError):
        sizing.slope_factor(0.11, -0.06, 100, 27)


def test_weak_vgs_grows_by_n_vt_ln10_a_decade():
    base = sizing.weak_vgs_v(10e-9, 10, 0.53, 10e-9, 10, 1.5, 27)
    decade = sizing.weak_vgs_v(100e-9, 10, 0.53, 10e-9, 10, 1.5, 27)
    narrow = sizing.weak_vgs_v(10e-9, 1, 0.53, 10e-9, 10, 1.5, 27)
    assert base == pytest.approx(0.53)
    assert decade - base == pytest.approx(1.5 * VT27 * math.log(10), rel=1e-6)
    assert narrow == pytest.approx(decade, rel=1e-9)


def test_body_shift_at_the_comparator_body_bias():
    # 0.47 * (sqrt(2.7) - sqrt(0.8)) = 0.47 * 0.74874 = 0.35191
    assert sizing.body_shift_v(1.9, 0.47, 0.8) == pytest.approx(0.35191, rel=1e-4)


def test_native_diode_holds_4kt_at_ff_hot():
    aspect = sizing.native_aspect(10e-9, 1.9, SKY130)
    vgs = sizing.native_diode_vgs_v(10e-9, aspect, 1.9, "ff_hot", SKY130)
    four_kt = 4 * sizing.thermal_voltage_v(85)
    print(f"native aspect {aspect:.2f}, VGS at ff_hot {vgs:.4f} V, 4 kT/q {four_kt:.4f} V")
    assert vgs == pytest.approx(1.5 * four_kt, rel=1e-6)
    # hand: -0.06 + n Vt ln(10 / aspect) + 0.35191 - 0.106
    n = (0.11 + 0.06) / (VT27 * math.log(100))
    assert vgs == pytest.approx(-0.06 + n * VT27 * math.log(10 / aspect) + 0.35191 - 0.106, rel=1e-3)


def test_headroom_check_just_inside_and_just_past():
    # VDDC = 2 * (0.7 - 0.1) = 1.2 V; VGS 0.399 leaves 101 mV, 0.401 leaves 99 mV
    assert sizing.headroom_check(0.7, 0.1, 0.399) == pytest.approx(0.101)
    with pytest.raises(ToolError, match="no headroom"):
        sizing.headroom_check(0.7, 0.1, 0.401)


def test_headroom_check_refuses_rails_too_low_for_the_stage():
    with pytest.raises(ToolError, match="no headroom"):
        sizing.headroom_check(0.4, 0.1, 0.381)


def test_early_turnoff_hand_value():
    # n Vt ln(10.5 / 7.5) with n = 1.4272
    n = 1.4272
    expected = 1000 * n * VT27 * math.log(10.5 / 7.5)
    assert sizing.early_turnoff_mv(10.5e-9, 9e-9, 1.5e-9, n, 27) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(12.42, abs=0.01)


def test_early_turnoff_sense_and_refusal():
    # a reference branch below the input branch gives a late (negative) trip
    assert sizing.early_turnoff_mv(7e-9, 9e-9, 1.5e-9, 1.4, 27) < 0
    with pytest.raises(ToolError):
        sizing.early_turnoff_mv(10e-9, 1.5e-9, 1.5e-9, 1.4, 27)


def test_offset_sigma_hand_value():
    # sources 12 / sqrt(200) = 0.8485 mV each; sink 0.25 * 11.6 / sqrt(24) = 0.5920 mV
    expected = math.sqrt(2 * 0.8485 ** 2 + 0.5920 ** 2)
    assert sizing.offset_sigma_mv(12, 200, 11.6, 24, 0.25) == pytest.approx(expected, rel=1e-3)


def test_area_for_sigma():
    assert sizing.area_for_sigma_um2(12, 0.8485) == pytest.approx(200, rel=1e-3)


def test_switch_aspect_hand_value():
    # 1 / (38 uA/V2 * 1.0 V * 400 ohm) = 65.79
    assert sizing.switch_aspect(400, 38e-6, 1.9, 0.9) == pytest.approx(65.79, rel=1e-3)
    with pytest.raises(ToolError):
        sizing.switch_aspect(400, 38e-6, 0.8, 0.9)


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


def test_sizes_of_the_locked_specification():
    sizes = sizing.size(spec.load("signoff/rectifier_sky130.limits.toml"))
    devices = sizes["comp1"]["devices"]
    for role, device in devices.items():
        assert device["w"] / device["nf"] >= sizing.MIN_FINGER_UM or role == "input", role
        assert device["l"] <= sizing.MAX_LENGTH_UM, role
    assert sizes["switch_p"]["predictions"]["on_resistance_ohm"] == pytest.approx(400, rel=0.05)
    print("predictions:", sizes["comp1"]["predictions"])


def test_systematic_offset_printed_at_every_corner():
    sizes = sizing.size(spec.load("signoff/rectifier_sky130.limits.toml"))
    by_corner = sizes["comp1"]["predictions"]["early_turnoff_mv_by_corner"]
    assert set(by_corner) == {"tt", "ss_cold", "ff_hot"}
    # the trip scales with kT/q alone: 358.15 K over 300.15 K
    assert by_corner["ff_hot"] / by_corner["tt"] == pytest.approx(358.15 / 300.15, rel=2e-3)
    assert by_corner["ss_cold"] < by_corner["tt"] < by_corner["ff_hot"]
