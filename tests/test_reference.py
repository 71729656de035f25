# The reference's equations against hand calculations and the device tables
import json
import math
from pathlib import Path

import pytest

from walkchargesizer import cells, kits, reference, spec, supply, tables
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sky130" / "tables"
VT27 = 8.617333e-5 * 300.15


@pytest.fixture(scope="module")
def nmos():
    return tables.Table.load(TABLES, "nfet_g5v0d10v5", "tt")


def test_hand_current():
    # hand: (kT/q) ln 8 / 1 Mohm = 0.025865 * 2.0794 / 1e6 = 53.79 nA
    assert reference.hand_current_a(27, 8, 1e6) == pytest.approx(53.79e-9, rel=1e-3)
    assert reference.hand_current_a(27, 8, 1e6) == pytest.approx(VT27 * math.log(8) / 1e6, rel=1e-9)
    # twice the resistance, half the current
    assert reference.hand_current_a(27, 8, 2e6) == pytest.approx(reference.hand_current_a(27, 8, 1e6) / 2)
    with pytest.raises(ToolError):
        reference.hand_current_a(27, 1, 1e6)
    with pytest.raises(ToolError):
        reference.hand_current_a(27, 8, 0.0)


def test_resistance_and_current_invert_each_other(nmos):
    # second reading: the current found for the resistance that sets 7.5 nA is 7.5 nA
    resistance = reference.resistance_for_ohm(nmos, 7.5e-9)
    found = reference.current_at_a(nmos, resistance)
    print(f"R = {resistance / 1e6:.3f} Mohm for 7.5 nA; the current there {found * 1e9:.4f} nA; the hand "
          f"equation gives {reference.hand_current_a(27, reference.K, resistance) * 1e9:.3f} nA")
    assert found == pytest.approx(7.5e-9, rel=1e-3)
    # the operating point is where the core's drop crosses zero: positive below, negative above
    assert reference.core_drop_v(nmos, found * 0.8, resistance) > 0
    assert reference.core_drop_v(nmos, found * 1.25, resistance) < 0


def test_tables_and_hand_equation_agree_within_the_slope_factor(nmos):
    # The hand equation takes deep weak inversion, where n drops out; the core sits in moderate
    # inversion, so the tables' resistance lies above the hand one, but by less than n (about 2)
    resistance = reference.resistance_for_ohm(nmos, 7.5e-9)
    hand = VT27 * math.log(reference.K) / 7.5e-9
    print(f"tables {resistance / 1e6:.3f} Mohm, hand {hand / 1e6:.3f} Mohm")
    assert hand < resistance < 2.0 * hand


def test_span_needed_by_hand(nmos):
    pmos = tables.Table.load(TABLES, "pfet_g5v0d10v5", "tt")
    mirror = reference.MIRROR
    vsg = pmos.vgs_at(7.5e-9, mirror["w"], mirror["l"], vds=None, fingers=mirror["nf"])
    # hand: the PMOS diode, 100 mV across the wide device, and 7.5 nA across 8 Mohm = 60 mV
    assert reference.span_needed_v(nmos, pmos, 7.5e-9, 8e6) == pytest.approx(vsg + 0.1 + 0.06, abs=1e-9)


def test_resistor_length_by_hand(tmp_path):
    (tmp_path / "resistor.json").write_text(json.dumps({"tt": {"ohm_per_um": 7000.0, "ohm_fixed": -200.0}}))
    # hand: (7 Mohm + 200 ohm) / 7000 ohm/um = 1000.03 um
    assert reference.resistor_length_um(tmp_path, "tt", 7e6) == pytest.approx(1000.0286, rel=1e-6)
    with pytest.raises(ToolError):
        reference.resistor_length_um(tmp_path, "ss_cold", 7e6)


def test_resistor_table_missing_or_garbled(tmp_path):
    with pytest.raises(ToolError):
        tables.resistor_ohm(tmp_path, "tt", 100.0)
    (tmp_path / "resistor.json").write_text("{ not json")
    with pytest.raises(ToolError):
        tables.resistor_ohm(tmp_path, "tt", 100.0)


def test_resistor_run_read_by_hand():
    # hand: 100 um read 737 kohm and 500 um 3.687 Mohm, so 7375 ohm/um and -2.5 kohm of ends
    found = tables.read_resistor("r0 = 7.37e+05\nr1 = 3.687e+06\n", "run.log")
    assert found["ohm_per_um"] == pytest.approx(7375.0)
    assert found["ohm_fixed"] == pytest.approx(737000 - 737500)
    with pytest.raises(ToolError):
        tables.read_resistor("r0 = 7.37e+05\n", "run.log")
    with pytest.raises(ToolError):
        tables.read_resistor("r0 = 7.37e+05\nr1 = garbled\n", "run.log")
    with pytest.raises(ToolError):
        tables.read_resistor("r0 = 7.37e+05\nr1 = -3.0e+06\n", "run.log")


def test_resistor_against_its_model():
    # second reading: the tables step's resistance at tt against the model's sheet resistance,
    # 2000 ohm/sq over the effective width of a 0.35 um resistor (0.35 - 0.056 um, the model's
    # poly bias taken as zero at tt), to within the model's width terms
    per_um = tables.resistor_ohm(TABLES, "tt", 1.0) - tables.resistor_ohm(TABLES, "tt", 0.0)
    print(f"{per_um:.1f} ohm/um against 2000 / 0.294 = {2000 / 0.294:.1f}")
    assert per_um == pytest.approx(2000 / 0.294, rel=0.1)


@pytest.mark.parametrize("tag", ["sky130", "sg13g2"])
def test_startup_is_off_once_running(tag):
    sizes = json.loads((ROOT / "build" / tag / "sizes.json").read_text())
    for corner, leak in sizes["reference"]["predictions"]["startup_leak_na"].items():
        current = sizes["reference"]["predictions"]["current_na"][corner]
        print(f"{tag} {corner}: start-up passes {leak:.2g} nA against {current:.3f} nA")
        assert leak < 0.01 * current


def test_thick_startup_leak_by_table():
    # second reading: the switch at VSG = 0 across the span less the diode's VGS, and the
    # pull-down at VGS = 0 across the whole span
    folder = ROOT / "build" / "sg13g2" / "tables"
    nmos = tables.Table.load(folder, "sg13_hv_nmos", "ff_hot")
    pmos = tables.Table.load(folder, "sg13_hv_pmos", "ff_hot")
    by_hand = (pmos.point(1.0, 10.0, 0.0, 2.0 - 0.3)["id"] + nmos.point(3.0, 0.45, 0.0, 2.0)["id"])
    assert reference.thick_startup_leak_a(nmos, pmos, 0.3, 2.0) == pytest.approx(by_hand)


def test_startup_of_each_kit():
    # SKY130 starts through a native; SG13G2, which has none, through a thick PMOS from VDDC into
    # NG whose gate SX rests on VSSC until a copy of the mirror lifts it
    sky130 = {device.name: device for device in cells.reference(json.loads(
        (ROOT / "build" / "sky130" / "sizes.json").read_text())).devices()}
    sg13g2 = {device.name: device for device in cells.reference(json.loads(
        (ROOT / "build" / "sg13g2" / "sizes.json").read_text())).devices()}
    assert sky130["MS"].role == "native" and "MPS" not in sky130
    assert (sg13g2["MS"].role, sg13g2["MS"].d, sg13g2["MS"].g, sg13g2["MS"].s) == ("pmos", "NG", "SX", "VDDC")
    assert (sg13g2["MPS"].d, sg13g2["MPS"].g) == ("SX", "NP")
    assert (sg13g2["MNS"].d, sg13g2["MNS"].g, sg13g2["MNS"].s) == ("SX", "VSSC", "VSSC")
    assert (sg13g2["MCS"].g, sg13g2["MCS"].d, sg13g2["MCS"].s) == ("SX", "VSSC", "VSSC")
    # the hold capacitor's gate area outweighs the start-up switch's
    assert sg13g2["MCS"].w * sg13g2["MCS"].l > 4 * sg13g2["MS"].w * sg13g2["MS"].l


@pytest.mark.parametrize("tag", ["sky130", "sg13g2"])
def test_reference_span_fits_the_rails_at_every_corner(tag):
    sizes = json.loads((ROOT / "build" / tag / "sizes.json").read_text())
    limits = spec.load(ROOT / "signoff" / f"rectifier_{tag}.limits.toml")
    for corner in limits.corners:
        rail = sizes["rails"][corner]["0.7"]["simulated"]
        need = sizes["reference"]["predictions"]["span_needed_v"][corner]
        print(f"{corner}: the pumps bench gives {rail['vddq_v'] - rail['vssq_v']:.3f} V, the reference needs {need:.3f} V")
        assert rail["vddq_v"] - rail["vssq_v"] > need


def test_negative_pump_pause_leakage_bounds_from_above():
    table = supply.Devices(TABLES, "ff_hot", kits.SKY130)["nfet_05v0_nvt"]
    # one diode at VGS = 0 and VSB = 0 across the whole span, at 0.6 V and at 1.2 V
    low = supply.pause_leakage_a(table, (10.0, 20.0), -0.6)
    high = supply.pause_leakage_a(table, (10.0, 20.0), -1.2)
    assert low == pytest.approx(table.point(10.0, 20.0, 0.0, 0.6, vsb=0.0)["id"])
    assert high >= low


def test_sg13g2_resistor_against_its_model():
    # second reading: rhigh's 1360 ohm/sq at tt over a 0.5 um resistor narrowed by the subcircuit's
    # 0.04 um and the r3_cmc model's xw of 0.04 um, 0.42 um in all
    folder = ROOT / "build" / "sg13g2" / "tables"
    per_um = tables.resistor_ohm(folder, "tt", 1.0) - tables.resistor_ohm(folder, "tt", 0.0)
    print(f"{per_um:.1f} ohm/um against 1360 / 0.42 = {1360 / 0.42:.1f}")
    assert per_um == pytest.approx(1360 / 0.42, rel=0.01)
