# comp1's operating point in ngspice against the sizing step's predictions
import json

import pytest

from walkchargesizer import ngspice, sizing, transient

CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.fixture(scope="module")
def points():
    corners = transient.corners()
    found = {}
    for name in CORNERS:
        text, _ = transient.simulate("tests/cases/comp1_op.sp", f"build/sky130/test_op/{name}", corners[name],
                                     {"vdd": corners[name]["vdd"]})
        found[name] = ngspice.figures(text)
        print(name, found[name])
    return found


@pytest.fixture(scope="module")
def predicted():
    return json.loads(open("build/sky130/sizes.json").read())["comp1"]


def test_native_diode_above_4kt_at_ff_hot(points, predicted):
    vgs = points["ff_hot"]["vgs_input"]
    assert vgs >= 4 * sizing.thermal_voltage_v(85)
    ratio = vgs / predicted["predictions"]["native_vgs_ff_hot_v"]
    print(f"VGS at ff_hot {vgs:.4f} V, predicted {predicted['predictions']['native_vgs_ff_hot_v']} V, ratio {ratio:.3f}")
    assert 1 / 1.3 < ratio < 1.3


def test_return_sink_discharges_voutp_at_every_corner(points, predicted):
    # hand: return sink 1.1 times the reference branch, less that branch
    bias = predicted["bias"]
    hand = bias["return_sink_na"] - bias["reference_branch_na"]
    for name in CORNERS:
        drawn = points[name]["drawn_na"]
        print(f"{name}: comp1 draws {drawn:.3f} nA from VOUTP, hand {hand:.3f} nA")
        assert drawn > 0, f"comp1 lifts VOUTP at {name}"
    assert 0.5 < points["tt"]["drawn_na"] / hand < 2


def test_supply_current_against_prediction(points, predicted):
    for name in CORNERS:
        ratio = points[name]["supply_na"] / predicted["predictions"]["static_current_na"]
        print(f"{name}: supply {points[name]['supply_na']:.1f} nA, ratio {ratio:.3f}")
        assert 1 / 1.3 < ratio < 1.3


def test_switch_held_off_below_the_trip(points):
    for name in CORNERS:
        assert points[name]["gp_v"] > 1.1
