# Supply study, pumps bench and predictions
import json
import math
from pathlib import Path

import numpy as np
import pytest

from walkchargesizer import kits, predict, pumps, supply
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent


class FlatTable:
    """A device whose diode drop and leakage are fixed, for hand calculations."""

    def __init__(self, drop=0.2, leakage=0.0, vgs=0.5):
        self.drop, self.leakage, self.vgs = drop, leakage, vgs
        self.vsb = np.array([0.0, 3.0])
        self.vds = np.array([0.025, 3.0])
        self.diode_vgs = np.array([0.025, 2.0])
        self.calls = []

    def vgs_at(self, current, w, l, vds=None, vsb=0.0, fingers=1):
        self.calls.append((current, vsb))
        return self.drop if vds is None else self.vgs

    def point(self, w, l, vgs, vds, vsb=0.0, fingers=1):
        return {"id": self.leakage}

    def diode(self, w, l, vgs, vsb=0.0, fingers=1):
        return {"id": 1e-15}


def flat_devices(**values):
    table = FlatTable(**values)
    return {part.device: table for kit in kits.KITS.values() for part in kit.parts}, table


WAY = kits.SKY130.ways[1]


# Equations against hand calculations
def test_peak_current_is_the_load_over_the_conduction_fraction():
    assert supply.peak_current_a(200e-9, 0.1) == pytest.approx(2e-6)


def test_pump_rail():
    # hand: 2 * 0.7 - 0.2 - 0.3 = 0.9 V, and a pump whose drops exceed 2 Vpk gives nothing
    assert supply.pump_rail_v(0.7, 0.2, 0.3) == pytest.approx(0.9)
    assert supply.pump_rail_v(0.4, 0.5, 0.5) == 0.0


def test_leakage_limit():
    # hand: 5% of 22 uA at 1.1 V is 1.21 uW, over 4 diodes at 0.7 V is 432 nA each
    assert supply.leakage_limit_a(22e-6, 1.1, 0.05, 0.7) == pytest.approx(432.1e-9, rel=1e-3)


def test_rails_with_fixed_drops():
    # hand: every drop 0.2 V, so VDDQ = 1.4 - 0.4 = 1.0 V and VSSQ = -1.0 V
    devices, table = flat_devices(drop=0.2)
    result = supply.rails(WAY, devices, 0.7, (100.0, 2.0))
    assert result["vddq_v"] == pytest.approx(1.0, abs=2e-4)
    assert result["vssq_v"] == pytest.approx(-1.0, abs=2e-4)
    # hand: with no leakage each diode carries 200 nA / 0.1 = 2 uA
    assert table.calls[-1][0] == pytest.approx(2e-6)


def test_rails_carry_the_reverse_leakage():
    # hand: 50 nA of leakage from each of a pump's two diodes adds 100 nA to its 200 nA load
    devices, table = flat_devices(drop=0.2, leakage=50e-9)
    supply.rails(WAY, devices, 0.7, (100.0, 2.0))
    assert table.calls[-1][0] == pytest.approx(3e-6)


def test_body_bias_of_substrate_diodes():
    # hand at VDDQ 1.0 V, VSSQ -1.0 V, drops D1 0.2 V and D4 0.1 V: the output diode sees the
    # whole span, the clamp diode its source at -0.2 V, and D4 a forward bias read as 0
    drops = {"D1": 0.2, "D2": 0.2, "D3": 0.2, "D4": 0.1}
    assert supply.conducting_vsb("D2", "substrate", 1.0, -1.0, drops) == pytest.approx(2.0)
    assert supply.conducting_vsb("D1", "substrate", 1.0, -1.0, drops) == pytest.approx(0.8)
    assert supply.conducting_vsb("D3", "substrate", 1.0, -1.0, drops) == pytest.approx(1.0)
    assert supply.conducting_vsb("D4", "substrate", 1.0, -1.0, drops) == 0.0
    assert supply.conducting_vsb("D2", "gate", 1.0, -1.0, drops) == pytest.approx(-0.2)


def test_reverse_bias_of_each_diode():
    # hand at 0.7 V peak, VDDQ 1.0 V, VSSQ -1.0 V, drops 0.2 V (0.1 V for D4)
    drops = {"D1": 0.2, "D2": 0.2, "D3": 0.2, "D4": 0.1}
    assert supply.reverse_bias("D1", "substrate", 0.7, 1.0, -1.0, drops) == pytest.approx((1.2, 1.0))
    assert supply.reverse_bias("D2", "substrate", 0.7, 1.0, -1.0, drops) == pytest.approx((1.2, 0.8))
    assert supply.reverse_bias("D3", "substrate", 0.7, 1.0, -1.0, drops) == pytest.approx((1.1, 0.0))
    assert supply.reverse_bias("D4", "substrate", 0.7, 1.0, -1.0, drops) == pytest.approx((1.2, 0.0))
    assert supply.reverse_bias("D1", "gate", 0.7, 1.0, -1.0, drops)[1] == 0.0


def test_terminal_voltages_of_a_substrate_pump():
    # hand: FLYP swings up to 1.4 - 0.2 = 1.2 V, and D1 and D2 both touch it with their bodies
    # on VSSQ at -1.0 V; the negative pump reaches 0.2 - (-1.0) = 1.2 V at most
    result = {"vddq_v": 1.0, "vssq_v": -1.0, "drops_v": {"D1": 0.2, "D2": 0.2, "D3": 0.2, "D4": 0.2}}
    largest, where = supply.terminal_voltages(kits.SKY130, WAY, 0.7, result)
    assert largest == pytest.approx(2.2)
    assert where[:2] in ("D1", "D2")


def test_headroom_of_the_folded_pair():
    # hand: the pair needs 2 x 0.1 V less its 0.5 V VGS above a 0.7 V common mode, so
    # VDDQ 0.6 V leaves 0.6 - 0.7 + 0.3 = 0.2 V
    devices, _ = flat_devices(drop=0.2, vgs=0.5)
    assert supply.comp1_headroom_v(kits.SKY130_FOLDED, devices, 0.7, 0.6, -1.0) == pytest.approx(0.2)


def test_headroom_of_comp2():
    # hand: common mode -0.7 V, pair VSG 0.5 V, load 0.2 V: below, -0.7 + 0.5 - 0.1 - (-1.0 + 0.2) = 0.5 V;
    # above, 0.6 - (-0.2) - 0.1 = 0.7 V; the lesser is 0.5 V
    devices, _ = flat_devices(drop=0.2, vgs=0.5)
    assert supply.comp2_headroom_v(kits.SKY130_FOLDED, devices, 0.7, 0.6, -1.0) == pytest.approx(0.5)


# Rules just inside and just past their limits
def figures(comp1=0.1, comp2=0.1, largest=1.0, span=2.0):
    corner = {"0.7": {"comp1_headroom_v": comp1, "comp2_headroom_v": comp2, "largest_terminal_v": largest,
                      "largest_at": "D2 (test)", "span_v": span}, "0.4": {"span_v": 0.5}}
    return {"tt": corner, "ss_cold": corner, "ff_hot": corner}


@pytest.mark.parametrize("values, passes, reason", [
    (dict(comp1=0.001), True, None),
    (dict(comp1=-0.001), False, "comp1 lacks 1 mV"),
    (dict(comp2=-0.001), False, "comp2 lacks 1 mV"),
    (dict(largest=5.499), True, None),
    (dict(largest=5.501), False, "exceeds 5.5 V"),
    (dict(span=5.501), False, "exceeds the input stage's 5.5 V"),
])
def test_rules_at_their_limits(values, passes, reason):
    verdict = supply.judge(kits.SKY130, WAY, figures(**values), 0.7, True)
    assert verdict["passes"] is passes
    if reason:
        assert any(reason in text for text in verdict["reasons"])


def test_empty_window_fails_the_way():
    verdict = supply.judge(kits.SKY130, WAY, figures(), 0.7, False)
    assert not verdict["passes"] and "the diode window is empty" in verdict["reasons"]


def test_rating_of_thin_oxide_diodes():
    way = kits.SG13G2.ways[0]
    assert supply.judge(kits.SG13G2, way, figures(largest=1.649), 0.7, True)["passes"]
    assert not supply.judge(kits.SG13G2, way, figures(largest=1.651), 0.7, True)["passes"]


def test_worst_corner_in_both_orders():
    low = {"0.7": {"comp1_headroom_v": -0.05}}
    high = {"0.7": {"comp1_headroom_v": 0.2}}
    assert supply.worst({"tt": high, "ss_cold": low}, "0.7", "comp1_headroom_v") == (-0.05, "ss_cold")
    assert supply.worst({"ss_cold": low, "tt": high}, "0.7", "comp1_headroom_v") == (-0.05, "ss_cold")


def way_record(passes, headroom, start_span=0.5, isolated=False):
    return {"verdict": {"passes": passes, "least_headroom_v": headroom, "start_span_v": start_span},
            "isolated": isolated, "figures": {}}


def test_choice_by_start_span_in_both_orders():
    ways = {"a": way_record(True, 0.3, start_span=0.2), "b": way_record(True, 0.1, start_span=0.5)}
    assert supply.choose_way(ways)["chosen"] == "b"
    assert supply.choose_way(dict(reversed(list(ways.items()))))["chosen"] == "b"


def test_choice_by_headroom_at_equal_span_in_both_orders():
    ways = {"a": way_record(True, 0.1), "b": way_record(True, 0.2)}
    assert supply.choose_way(ways)["chosen"] == "b"
    assert supply.choose_way(dict(reversed(list(ways.items()))))["chosen"] == "b"


def test_choice_takes_a_plain_well_before_an_isolated_one():
    ways = {"iso": way_record(True, 0.3, start_span=0.9, isolated=True), "plain": way_record(True, 0.1)}
    assert supply.choose_way(ways)["chosen"] == "plain"
    ways = {"iso": way_record(True, 0.3, isolated=True), "plain": way_record(False, 0.4)}
    assert supply.choose_way(ways) == {"chosen": "iso", "chosen_passes": True}


def test_choice_with_no_way_passing_says_so():
    ways = {"a": way_record(False, -0.1), "b": way_record(False, -0.3)}
    assert supply.choose_way(ways) == {"chosen": "a", "chosen_passes": False}
    assert supply.choose_way(dict(reversed(list(ways.items())))) == {"chosen": "a", "chosen_passes": False}


def test_empty_window_of_the_chosen_way_stops_sizing():
    study = {"chosen": "a", "ways": {"a": {"window": [], "leakage_limit_a": 432e-9}}}
    with pytest.raises(ToolError, match="diode window of the chosen way a is empty"):
        supply.quadrupler_sizes(kits.SKY130, study)


# Pumps bench figures
GOOD = "".join(f"{figure}_{copy} = {value}\n" for copy in pumps.COPIES for figure, value in
               zip(pumps.FIGURES, (0.9, -0.9, 0.905, -0.905, 0.01, 0.01, 1e-4, -1e-4))) + \
    f"run_end_s = {pumps.CYCLES / 8:e}\n"


def test_pumps_figures_read():
    found = pumps.read_figures(GOOD, Path("run"))
    assert found["vddq_a"] == 0.9 and found["vssq_ripple_b"] == 0.01


def test_pumps_missing_figure_fails():
    with pytest.raises(ToolError, match="printed no vddq_ripple_b"):
        pumps.read_figures(GOOD.replace("vddq_ripple_b", "other"), Path("run"))


def test_pumps_garbled_figure_fails():
    with pytest.raises(ToolError, match="not a finite number"):
        pumps.read_figures(GOOD.replace("vddq_a = 0.9", "vddq_a = 0.9.1"), Path("run"))


def built_sizes(tag):
    path = ROOT / "build" / tag / "sizes.json"
    sizes = json.loads(path.read_text()) if path.is_file() else {}
    if "simulated" not in sizes.get("rails", {}).get("tt", {}).get("0.7", {}):
        pytest.fail(f"no pumps bench figures in {path}: run make predict KIT={tag} first")
    return sizes


@pytest.mark.parametrize("tag", ["sky130", "sg13g2"])
def test_ripple_against_the_load_charge(tag):
    # hand: 200 nA drawn for the nine tenths of a 125 ms cycle in which the pump is off, from 2.2 uF
    expected = 200e-9 * 0.9 / 8 / 2.2e-6
    simulated = built_sizes(tag)["rails"]["tt"]["0.7"]["simulated"]
    print(f"{tag}: VDDQ ripple {simulated['vddq_ripple_v'] * 1000:.2f} mV against {expected * 1000:.2f} mV")
    assert simulated["vddq_ripple_v"] == pytest.approx(expected, rel=0.25)


@pytest.mark.parametrize("tag", ["sky130", "sg13g2"])
def test_pumps_settled(tag):
    for corner, by_peak in built_sizes(tag)["rails"].items():
        for peak, rail in by_peak.items():
            assert abs(rail["simulated"]["vddq_change_v"]) < 2e-3, (corner, peak)
            assert abs(rail["simulated"]["vssq_change_v"]) < 2e-3, (corner, peak)


# Prediction pairs
@pytest.mark.parametrize("predicted, measured, beyond", [
    (1.301, 1.0, True), (1.299, 1.0, False), (1.0, 1.301, True), (1.0, 1.299, False),
])
def test_ratio_at_the_limit_in_both_orders(predicted, measured, beyond):
    assert (predict.ratio(predicted, measured) > predict.RATIO_LIMIT) is beyond


@pytest.mark.parametrize("predicted, measured", [(0.0, 1.0), (1.0, -0.1), (math.nan, 1.0)])
def test_ratio_refuses_what_it_cannot_compare(predicted, measured):
    with pytest.raises(ToolError, match="cannot compare"):
        predict.ratio(predicted, measured)


PAIRS = [{"name": "pump_drop_positive_tt", "ratio": 1.31}, {"name": "pump_drop_negative_tt", "ratio": 1.29}]


def test_rows_for_pairs_beyond_the_limit():
    listed = "predict:sky130:pump_drop_positive_tt   1.31\n"
    assert predict.check_rows(PAIRS, listed, "sky130") == []
    assert "is not in signoff/pending" in predict.check_rows(PAIRS, "", "sky130")[0]
    stale = listed + "predict:sky130:pump_drop_negative_tt   old\n"
    assert "now meets" in predict.check_rows(PAIRS, stale, "sky130")[0]


def test_drop_pairs_need_the_bench():
    sizes = {"rails": {"tt": {"0.7": {"predicted": {"drops_v": {}}}}}}
    with pytest.raises(ToolError, match="run the pumps bench first"):
        predict.drop_pairs(sizes, "0.7")


def test_drop_pair_by_hand():
    # hand: VDDQ tops out at 0.9 V at 0.7 V peak, so each positive diode drops (1.4 - 0.9) / 2 = 0.25 V
    rail = {"predicted": {"drops_v": {"D1": 0.2, "D2": 0.3, "D3": 0.2, "D4": 0.2}},
            "simulated": {"vddq_top_v": 0.9, "vssq_bottom_v": -1.0}}
    pairs = predict.drop_pairs({"rails": {"tt": {"0.7": rail}}}, "0.7")
    assert pairs[0]["predicted_v"] == pytest.approx(0.25) and pairs[0]["measured_v"] == pytest.approx(0.25)
    assert pairs[1]["measured_v"] == pytest.approx(0.2)

