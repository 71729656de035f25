# The keep-off path, the clamp, and the supply and pause budgets against hand calculations
import json
import math
from pathlib import Path

import pytest

from walkchargesizer import kits, protection, spec, supply, tables
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sky130" / "tables"
SIZES = ROOT / "build" / "sky130" / "sizes.json"


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


def test_pump_current_at_span_by_hand():
    # hand: 8 Hz * 2.2 uF * (2 * 1.58 V - 5.5 V / 2) = 17.6 uA/V * 0.41 V = 7.216 uA
    assert protection.pump_current_at_span_a(1.58, 5.5) == pytest.approx(7.216e-6, rel=1e-4)
    # a span that the pump cannot reach takes no current
    assert protection.pump_current_at_span_a(0.7, 5.5) == 0.0


def test_clamp_rating_check_just_inside_and_just_past():
    assert protection.clamp_rating_check(5.499, 5.5) == pytest.approx(0.001)
    assert protection.clamp_rating_check(5.501, 5.5) == pytest.approx(-0.001)
    assert protection.clamp_rating_check(5.501, 5.5) < 0 < protection.clamp_rating_check(5.499, 5.5)
    for span, rating in ((math.nan, 5.5), (5.0, math.inf), (5.0, 0.0)):
        with pytest.raises(ToolError):
            protection.clamp_rating_check(span, rating)


def test_clamp_current_by_table():
    # second reading: each of four equal diodes in its own well takes a quarter of the span
    pmos = tables.Table.load(TABLES, "pfet_g5v0d10v5", "ff_hot")
    size = {"w": 40.0, "l": 5.0, "nf": 4}
    direct = pmos.diode(40.0, 5.0, 0.4, fingers=4)["id"]
    assert protection.clamp_current_a(pmos, size, 4, 1.6) == pytest.approx(direct)
    # and the span at that current is four of those VSGs
    assert protection.clamp_span_v(pmos, size, 4, direct) == pytest.approx(1.6, abs=2e-3)


def test_chosen_clamp_inside_its_window(sizes):
    found = sizes["clamp"]["predictions"]
    print(json.dumps(found, indent=1))
    assert found["leak_na_at_running_span_ff_hot"] < protection.CLAMP_LEAK_LIMIT_A * 1e9
    for corner, span in found["span_at_pump_current_v"].items():
        assert protection.clamp_rating_check(span, found["rating_v"]) > 0, corner


def candidate(pause_a, count, passes=True, width=40.0, length=5.0):
    return {"pause_a": pause_a, "count": count, "passes": passes, "size": {"w": width, "l": length}}


def test_clamp_choice_in_both_orders():
    low, high = candidate(1e-9, 4), candidate(2e-9, 3)
    assert protection.choose_clamp([low, high], 1.5, 5.5, 7e-6) is low
    assert protection.choose_clamp([high, low], 1.5, 5.5, 7e-6) is low
    # equal currents and areas: the fewer devices
    four, three = candidate(1e-9, 4, width=30.0), candidate(1e-9, 3)
    assert protection.choose_clamp([four, three], 1.5, 5.5, 7e-6) is three
    assert protection.choose_clamp([three, four], 1.5, 5.5, 7e-6) is three
    # within the share of the least current, the least area; just past it, the current decides
    large = candidate(1e-9, 4, width=80.0, length=10.0)
    inside = candidate(1e-9 * (1 + protection.CLAMP_PAUSE_SHARE) * 0.999, 4)
    past = candidate(1e-9 * (1 + protection.CLAMP_PAUSE_SHARE) * 1.001, 4)
    assert protection.choose_clamp([large, inside], 1.5, 5.5, 7e-6) is inside
    assert protection.choose_clamp([inside, large], 1.5, 5.5, 7e-6) is inside
    assert protection.choose_clamp([large, past], 1.5, 5.5, 7e-6) is large
    assert protection.choose_clamp([past, large], 1.5, 5.5, 7e-6) is large
    # a stack outside the window is never taken, and none inside stops the step
    outside = candidate(1e-12, 3, passes=False)
    assert protection.choose_clamp([outside, high], 1.5, 5.5, 7e-6) is high
    with pytest.raises(ToolError):
        protection.choose_clamp([outside], 1.5, 5.5, 7e-6)


def test_keepoff_choice_in_both_orders():
    small = {"size": "a", "leak_a": 0.5e-9, "drop_v": 0.2}
    large = {"size": "b", "leak_a": 0.2e-9, "drop_v": 0.3}
    assert protection.choose_keepoff([small, large], "positive") is small
    assert protection.choose_keepoff([large, small], "positive") is small
    # just past the leakage limit is refused, just inside is taken
    past = {"size": "c", "leak_a": protection.KEEPOFF_LEAK_LIMIT_A * 1.001, "drop_v": 0.1}
    inside = {"size": "d", "leak_a": protection.KEEPOFF_LEAK_LIMIT_A * 0.999, "drop_v": 0.4}
    assert protection.choose_keepoff([past, inside], "negative") is inside
    with pytest.raises(ToolError):
        protection.choose_keepoff([past], "negative")


NATIVE_PUMP = {"model": "nfet_05v0_nvt", "body": "substrate"}
WELL_PUMP = {"model": "sg13_lv_pmos", "body": "gate"}


def test_keepoff_reads_forward_and_reversed():
    native = supply.Devices(TABLES, "ff_hot", kits.SKY130)
    size = {"w": 40.0, "l": 5.0, "nf": 4}
    # VOUTP 0.68 V above VDDQ 0.55 V: forward, a diode at 0.13 V with VSB = VDDQ - VSSQ
    rail = {"vddq_v": 0.55, "vssq_v": -0.75}
    positive, negative = protection.keepoff_running_a(native, size, size, rail, 0.68, NATIVE_PUMP)
    assert positive == pytest.approx(native["nfet_05v0_nvt"].diode(40.0, 5.0, 0.13, vsb=1.3, fingers=4)["id"])
    # VOUTN at -0.68 V above VSSQ at -0.75 V: the thick NMOS reversed by 70 mV at VGS = 0
    assert negative == pytest.approx(native["nfet_g5v0d10v5"].point(40.0, 5.0, 0.0, 0.07, vsb=0.0, fingers=4)["id"])
    # VDDQ 0.8 V above VOUTP: the native reversed by 0.12 V, its source VOUTP 1.43 V above VSSQ
    reversed_rail = {"vddq_v": 0.8, "vssq_v": -0.75}
    positive, _ = protection.keepoff_running_a(native, size, size, reversed_rail, 0.68, NATIVE_PUMP)
    assert positive == pytest.approx(native["nfet_05v0_nvt"].point(40.0, 5.0, 0.0, 0.12, vsb=1.43, fingers=4)["id"])


def test_keepoff_in_its_own_well_reads_forward_and_reversed():
    devices = supply.Devices(ROOT / "build" / "sg13g2" / "tables", "ff_hot", kits.SG13G2)
    pmos = devices["sg13_lv_pmos"]
    size = {"w": 20.0, "l": 5.0, "nf": 2}
    # VOUTP 0.15 V above VDDQ: forward, VSG = 0.15 V with the well on VDDQ, 0.15 V below the source
    rail = {"vddq_v": 0.53, "vssq_v": -0.5}
    positive, _ = protection.keepoff_running_a(devices, size, size, rail, 0.68, WELL_PUMP)
    assert positive == pytest.approx(pmos.diode(20.0, 5.0, 0.15, vsb=-0.15, fingers=2)["id"])
    # VDDQ 0.4 V above VOUTP: reversed, VDDQ is the source and the well sits on it
    reversed_rail = {"vddq_v": 1.08, "vssq_v": -1.0}
    positive, _ = protection.keepoff_running_a(devices, size, size, reversed_rail, 0.68, WELL_PUMP)
    assert positive == pytest.approx(pmos.point(20.0, 5.0, 0.0, 0.4, vsb=0.0, fingers=2)["id"])
    # the body bias in both senses, by hand
    assert protection.positive_vsb_v("gate", 0.15, 0.68, 0.53, -0.5) == pytest.approx(-0.15)
    assert protection.positive_vsb_v("gate", -0.4, 0.68, 1.08, -1.0) == 0.0
    assert protection.positive_vsb_v("substrate", 0.13, 0.68, 0.55, -0.75) == pytest.approx(1.3)
    assert protection.positive_vsb_v("substrate", -0.12, 0.68, 0.8, -0.75) == pytest.approx(1.43)


def test_pump_load_at_span_by_hand():
    # hand: a span of 3.5 V less 0.1 V a decade of load above 1 pA reaches 3.3 V at 100 pA
    def span_of(load_a):
        return 3.5 - 0.1 * math.log10(load_a / 1e-12)
    assert protection.pump_load_at_span_a(span_of, 3.3) == pytest.approx(1e-10, rel=1e-6)
    # pumps that stay below the span even unloaded hold nothing, and ones that never fall to it fail
    assert protection.pump_load_at_span_a(span_of, 3.6) == 0.0
    with pytest.raises(ToolError):
        protection.pump_load_at_span_a(lambda load_a: 9.0, 3.3)


def test_clamp_bound_of_each_kit():
    # SKY130's clamp holds against ideal pumps; no stack can on SG13G2, where the pumps with their
    # own drops stay below the rating at the largest input, unloaded
    sky130 = json.loads((ROOT / "build" / "sky130" / "sizes.json").read_text())["clamp"]["predictions"]
    sg13g2 = json.loads((ROOT / "build" / "sg13g2" / "sizes.json").read_text())["clamp"]["predictions"]
    assert sky130["bound"] == "ideal pumps"
    assert sg13g2["bound"] == "pumps with their diodes' drops"
    for corner, span in sg13g2["unclamped_span_v"].items():
        assert span < sg13g2["rating_v"], corner
        assert sg13g2["pump_current_at_rating_ua"][corner] == 0.0


def test_largest_input_just_inside_and_just_past():
    # SG13G2's pump diodes are rated 1.65 V: D2 takes about VDDQ plus a drop, under 1.65 V at the
    # largest input and over it 10 mV higher, at ff_hot
    kit = kits.SG13G2
    sizes = json.loads((ROOT / "build" / "sg13g2" / "sizes.json").read_text())
    way, pump_sizes = supply.chosen_pumps(kit, sizes["quadrupler"])
    hot = supply.Devices(ROOT / "build" / "sg13g2" / "tables", "ff_hot", kit)
    largest = sizes["ratings"]["largest_input_v"]
    inside = protection.input_rated_voltages_v(kit, way, hot, pump_sizes, largest)
    past = protection.input_rated_voltages_v(kit, way, hot, pump_sizes, largest + 0.01)
    name = next(key for key in inside if key.startswith("pump diode"))
    print(f"{name}: {inside[name][0]:.4f} V at {largest} V, {past[name][0]:.4f} V 10 mV higher")
    assert inside[name][0] <= 1.65 < past[name][0]
    # hand: the devices between IN and an output take twice the peak
    assert inside["thick-oxide devices between IN and an output"] == (pytest.approx(2 * largest), 3.3)
    assert 0.85 <= largest <= 0.9
    # SKY130's 5.5 V devices leave the reference paper's waist level
    assert json.loads((ROOT / "build" / "sky130" / "sizes.json").read_text())["ratings"]["largest_input_v"] == 1.58


def test_supply_current_by_hand():
    # hand: 7.5 nA * 12 units + 0.1 nA + 0.5 nA = 90.6 nA
    assert protection.supply_current_a(7.5e-9, 10, 2, 0.1e-9, 0.5e-9) == pytest.approx(90.6e-9)


def test_unit_for_budget_by_hand():
    # hand: (160 - 32) nA / (12 * 1.344) = 7.937 nA, on a 0.5 nA step 7.5 nA
    assert protection.unit_for_budget_a(160e-9, 32e-9, 12, 1.344, 10e-9) == pytest.approx(7.5e-9)
    # the kit's unit caps it
    assert protection.unit_for_budget_a(400e-9, 0.0, 12, 1.0, 10e-9) == pytest.approx(10e-9)
    # just inside a step and just past it
    assert protection.unit_for_budget_a(12 * 8.0001e-9, 0.0, 12, 1.0, 10e-9) == pytest.approx(8e-9)
    assert protection.unit_for_budget_a(12 * 7.9999e-9, 0.0, 12, 1.0, 10e-9) == pytest.approx(7.5e-9)
    for budget, leak in ((100e-9, 100e-9), (100e-9, 99.9e-9)):
        with pytest.raises(ToolError):
            protection.unit_for_budget_a(budget, leak, 12, 1.344, 10e-9)


def test_gate_margin_just_past_and_inside():
    pmos = tables.Table.load(TABLES, "pfet_g5v0d10v5", "ff_hot")
    size = {"w": 50.0, "l": 0.5, "nf": 5}
    margin, needed = protection.gate_margin_v(pmos, size, 0.0, 0.68, 200e-9, 85)
    threshold = pmos.vgs_at(200e-9, 50.0, 0.5, vds=0.68, fingers=5)
    assert margin == pytest.approx(threshold)
    # a drive that leaves just more, and just less, than 4 n kT/q
    inside, _ = protection.gate_margin_v(pmos, size, threshold - needed - 1e-3, 0.68, 200e-9, 85)
    past, _ = protection.gate_margin_v(pmos, size, threshold - needed + 1e-3, 0.68, 200e-9, 85)
    assert past < needed < inside


def test_sized_supply_and_pause_fit_the_budget(sizes):
    budget = sizes["reference"]["unit"]["budget_na"]
    assert sizes["supply_current"]["ff_hot"]["total_na"] <= budget
    for corner, levels in sizes["pause"]["levels"].items():
        for level, figure in levels.items():
            assert figure["drain_na"] <= budget, (corner, level)
            # the worse output is the drain
            assert figure["drain_na"] == max(figure["drain_positive_na"], figure["drain_negative_na"])
    for name, margin in sizes["pause"]["gate_margin_ff_hot"].items():
        assert margin["margin_v"] >= margin["needed_v"], name


def test_pause_rails_by_hand(sizes):
    # hand: the outputs 20 mV short of each level, less each keep-off device's drop
    limits = spec.load(ROOT / "signoff" / "rectifier_sky130.limits.toml")
    devices = supply.Devices(TABLES, "tt", kits.SKY130)
    keepoff = sizes["keepoff"]["devices"]
    running = sizes["reference"]["predictions"]["current_na"]["tt"] * 1e-9 * 12
    drop_p, drop_n = protection.keepoff_drops_v(devices, keepoff["positive"], keepoff["negative"], running, 1.56,
                                                sizes["quadrupler"]["devices"]["diode"])
    figure = sizes["pause"]["levels"]["tt"]["1.58"]
    assert figure["vddq_v"] == pytest.approx(1.56 - drop_p, abs=1e-4)
    assert figure["vssq_v"] == pytest.approx(-1.56 + drop_n, abs=1e-4)
    assert "tt" in limits.corners


@pytest.mark.parametrize("kit", [kits.SKY130, kits.kit("ihp-sg13g2")], ids=lambda kit: kit.tag)
def test_largest_input_prediction_against_the_rating_bench(kit):
    # second simulation: the pump diode's largest terminal voltage that the sizing step predicts
    # at the kit's largest input, against the rating bench's MD1 and MD2 over 48 cycles from 0 V
    from walkchargesizer import rating
    build = ROOT / "build" / kit.tag
    sizes = json.loads((build / "sizes.json").read_text())
    way, pump_sizes = supply.chosen_pumps(kit, sizes["quadrupler"])
    report = rating.read_report(ROOT / "reports" / f"rating_{kit.tag}.txt")
    largest = sizes["ratings"]["largest_input_v"]
    assert report["largest_input_v"] == largest
    for corner, record in report["corners"].items():
        devices = supply.Devices(build / "tables", corner, kit)
        found = protection.input_rated_voltages_v(kit, way, devices, pump_sizes, largest)
        predicted = next(value for name, (value, _) in found.items() if name.startswith("pump diode"))
        measured = max(record["devices"][name]["largest_v"] for name in ("quadrupler.MD1", "quadrupler.MD2"))
        print(f"{kit.tag} {corner}: pump diode {predicted:.3f} V predicted, {measured:.3f} V on the rating bench")
        assert predicted == pytest.approx(measured, rel=0.15)
