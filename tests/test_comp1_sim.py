# Both comparators in ngspice on the pumps bench's rails against the sizing step's predictions, on each kit
import json

import pytest

from walkchargesizer import kits, ngspice, tables, transient

CORNERS = ("tt", "ss_cold", "ff_hot")
KITS = (kits.SKY130, kits.SG13G2)


def sizes_of(kit):
    path = transient.sizes_of(kit)
    if not path.is_file():
        pytest.fail(f"no sizes at {path}: run make predict KIT={kit.tag} first")
    return json.loads(path.read_text())


def bias_na(kit, corner, name="comp1"):
    """The bias current that each comparator's IBIAS takes at a corner."""
    return sizes_of(kit)[name]["bias"]["ibias_na_by_corner"][corner]


@pytest.fixture(scope="module", params=KITS, ids=lambda kit: kit.tag)
def kit(request):
    return request.param


@pytest.fixture(scope="module")
def points(kit):
    corners = transient.corners(kit)
    found = {}
    for name in CORNERS:
        vdd = corners[name]["vdd"]
        vddc, vssc = transient.pump_rails(kit, name, vdd)
        text, _ = transient.simulate("tests/cases/comp1_op.sp", f"build/{kit.tag}/test_op/{name}", corners[name],
                                     {"vdd": vdd, "vddc": vddc, "vssc": vssc, "ibias": bias_na(kit, name)}, kit)
        found[name] = ngspice.figures(text)
        print(kit.tag, name, found[name])
    return found


@pytest.fixture(scope="module")
def predicted(kit):
    return sizes_of(kit)["comp1"]


def test_supply_current_against_prediction(points, predicted):
    # hand: the bias input, the PMOS bias diode, two sources and the cascode bias, one unit each
    for name in CORNERS:
        unit = predicted["bias"]["ibias_na_by_corner"][name]
        assert predicted["predictions"]["static_current_na_by_corner"][name] == pytest.approx(5 * unit, abs=0.01)
        ratio = points[name]["supply_na"] / predicted["predictions"]["static_current_na_by_corner"][name]
        print(f"{name}: supply {points[name]['supply_na']:.1f} nA, ratio {ratio:.3f}")
        assert 1 / 1.3 < ratio < 1.3


def test_trip_against_prediction(points, predicted):
    for name in CORNERS:
        expected = predicted["predictions"]["early_turnoff_mv_by_corner"][name]
        ratio = points[name]["trip_mv"] / expected
        print(f"{name}: trip {points[name]['trip_mv']:.2f} mV, predicted {expected:.2f} mV, ratio {ratio:.3f}")
        assert 1 / 1.3 < ratio < 1.3


def test_fold_margin_against_prediction(points, predicted):
    for name in CORNERS:
        expected = predicted["predictions"]["fold_margin_v"][name]
        print(f"{name}: fold nodes {points[name]['fold_margin_v']:.4f} V below VDDC, predicted {expected:.4f} V")
        assert points[name]["fold_margin_v"] == pytest.approx(expected, abs=0.03)
        assert points[name]["fold_margin_v"] > 0.1


# With the switch off, VOUTP feeds the input pair's gate and the leakage of the driver that lifts
# GP to VOUTP. 1 nA for a cycle moves the 47 uF output by 2.7 uV, a thousandth of the deviation
# row's 60 mV over its settling cycles.
VOUTP_DRAWN_PA = 1000


def test_voutp_feeds_only_a_gate_and_the_driver_leakage(points):
    for name in CORNERS:
        print(f"{name}: comp1 draws {points[name]['drawn_pa']:.3f} pA from VOUTP")
        assert abs(points[name]["drawn_pa"]) < VOUTP_DRAWN_PA


def test_switch_held_off_below_the_trip(kit, points):
    # The driver lifts GP to VOUTP, where switch_p has no gate drive
    for name in CORNERS:
        assert points[name]["gp_v"] > transient.corners(kit)[name]["vdd"] - 0.01


def switch_on_vgs(kit, name, corner, vsb=0.0):
    """The switch's |VGS| at which it conducts 100 nA at 50 mV, from the kit's tables."""
    switch = sizes_of(kit)[name]["devices"]["switch"]
    role = "pmos" if name == "switch_p" else "nmos"
    table = tables.Table.load(f"build/{kit.tag}/tables", kit.device(role), corner)
    return table.vgs_at(100e-9, switch["w"], switch["l"], vds=0.05, vsb=vsb, fingers=switch["nf"])


CASES = [pytest.param(kit, corner, peak, id=f"{kit.tag}-{corner}-{peak:g}")
         for kit in KITS for corner in CORNERS for peak in (0.7, 0.4)]


@pytest.mark.parametrize("kit, corner, peak", CASES)
def test_comp1_never_drives_switch_p_on_as_vddc_falls(kit, corner, peak):
    # With IN 40 mV below VOUTP comp1 must never drive the switch on as VDDC falls from the
    # pump's rail to 0 V: no point where the switch's VSG passes the one at which it conducts
    # 100 nA at 50 mV while GP sits more than 50 mV below VDDC. A GP at VDDC is all that comp1
    # can give; holding VDDC up when the rails collapse is the keep-off path's task.
    on = switch_on_vgs(kit, "switch_p", corner)
    vddc, vssc = transient.pump_rails(kit, corner, peak)
    text, _ = transient.simulate("tests/cases/comp1_failsafe.sp", f"build/{kit.tag}/test_failsafe/{corner}_{peak:g}",
                                 transient.corners(kit)[corner], {"vddc": vddc, "vssc": vssc, "vcm": peak, "von": on,
                                                                  "ibias": bias_na(kit, corner)}, kit)
    found = ngspice.figures(text)
    print(f"{kit.tag} {corner} at {peak} V, VDDC from {vddc:.3f} V to 0 V: switch VSG at most "
          f"{found['switch_vsg']:.3f} V (on at {on:.3f} V), GP at most {found['gp_pulled'] * 1000:.0f} mV below VDDC, "
          f"driven on: {'yes' if found['driven_anywhere'] else 'no'}")
    assert found["driven_anywhere"] == 0


@pytest.mark.parametrize("kit, corner, peak", CASES)
def test_comp2_never_drives_switch_n_on_as_vddc_falls(kit, corner, peak):
    # The mirror of comp1's case: IN 40 mV above VOUTN, switch_n must stay off
    vddc, vssc = transient.pump_rails(kit, corner, peak)
    on = switch_on_vgs(kit, "switch_n", corner, vsb=max(0.0, -peak - vssc))
    text, _ = transient.simulate("tests/cases/comp2_failsafe.sp",
                                 f"build/{kit.tag}/test_failsafe/comp2_{corner}_{peak:g}", transient.corners(kit)[corner],
                                 {"vddc": vddc, "vssc": vssc, "vcm": peak, "von": on,
                                  "ibias": bias_na(kit, corner, "comp2")}, kit, cells=("comp2",))
    found = ngspice.figures(text)
    print(f"comp2 {kit.tag} {corner} at {peak} V, VDDC from {vddc:.3f} V to 0 V: switch VGS at most "
          f"{found['switch_vgs']:.3f} V (on at {on:.3f} V), GN at most {found['gn_pulled'] * 1000:.0f} mV above VSSC, "
          f"{abs(found['drawn_pa']):.3f} pA from VOUTN, driven on: {'yes' if found['driven_anywhere'] else 'no'}")
    assert found["driven_anywhere"] == 0
    assert abs(found["drawn_pa"]) < VOUTP_DRAWN_PA
