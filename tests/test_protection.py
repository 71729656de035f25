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


def candidate(pause_a, count, passes=True):
    return {"pause_a": pause_a, "count": count, "passes": passes}


def test_clamp_choice_in_both_orders():
    low, high = candidate(1e-9, 4), candidate(2e-9, 3)
    assert protection.choose_clamp([low, high], 1.5, 5.5, 7e-6) is low
    assert protection.choose_clamp([high, low], 1.5, 5.5, 7e-6) is low
    # equal currents: the fewer devices
    four, three = candidate(1e-9, 4), candidate(1e-9, 3)
    assert protection.choose_clamp([four, three], 1.5, 5.5, 7e-6) is three
    assert protection.choose_clamp([three, four], 1.5, 5.5, 7e-6) is three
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


def test_keepoff_reads_forward_and_reversed():
    native = supply.Devices(TABLES, "ff_hot", kits.SKY130)
    size = {"w": 40.0, "l": 5.0, "nf": 4}
    # VOUTP 0.68 V above VDDQ 0.55 V: forward, a diode at 0.13 V with VSB = VDDQ - VSSQ
    rail = {"vddq_v": 0.55, "vssq_v": -0.75}
    positive, negative = protection.keepoff_running_a(native, size, size, rail, 0.68)
    assert positive == pytest.approx(native["nfet_05v0_nvt"].diode(40.0, 5.0, 0.13, vsb=1.3, fingers=4)["id"])
    # VOUTN at -0.68 V above VSSQ at -0.75 V: the thick NMOS reversed by 70 mV at VGS = 0
    assert negative == pytest.approx(native["nfet_g5v0d10v5"].point(40.0, 5.0, 0.0, 0.07, vsb=0.0, fingers=4)["id"])
    # VDDQ 0.8 V above VOUTP: the native reversed by 0.12 V, its source VOUTP 1.43 V above VSSQ
    reversed_rail = {"vddq_v": 0.8, "vssq_v": -0.75}
    positive, _ = protection.keepoff_running_a(native, size, size, reversed_rail, 0.68)
    assert positive == pytest.approx(native["nfet_05v0_nvt"].point(40.0, 5.0, 0.0, 0.12, vsb=1.43, fingers=4)["id"])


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
    drop_p, drop_n = protection.keepoff_drops_v(devices, keepoff["positive"], keepoff["negative"], running, 1.56)
    figure = sizes["pause"]["levels"]["tt"]["1.58"]
    assert figure["vddq_v"] == pytest.approx(1.56 - drop_p, abs=1e-4)
    assert figure["vssq_v"] == pytest.approx(-1.56 + drop_n, abs=1e-4)
    assert "tt" in limits.corners
