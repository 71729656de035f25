# Comparator and switch equations, and the predict step's comparator pairs
import json
import math
from pathlib import Path

import pytest

from walkchargesizer import comparators, kits, predict, sizing, spec
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
VT27 = 8.617333e-5 * 300.15


def test_trip_transconductance_by_hand():
    # hand: at k = 1 each side carries half the tail, and the node takes both sides' change,
    # 2 * (10 nA / 4) / (1.5 * 0.025865 V) = 128.9 nS
    assert sizing.trip_transconductance_s(10e-9, 1.0, 1.5, 27) == pytest.approx(10e-9 / (2 * 1.5 * VT27), rel=1e-9)
    # hand: at k = 1.25 the sides carry 5.56 and 4.44 nA, each moving 10 nA * 1.25 / 2.25^2 per
    # n kT/q, and the node takes 2.25 times that
    assert sizing.trip_transconductance_s(10e-9, 1.25, 1.5, 27) == pytest.approx(
        10e-9 * 1.25 / (2.25 * 1.5 * VT27), rel=1e-9)


class LinearMirror:
    """A mirror output whose current rises by g a volt of VDS, for the lag model's hand cases."""

    def __init__(self, conductance):
        self.conductance = conductance

    def point(self, w, l, vgs, vds, fingers=1):
        return {"id": 1e-9 + self.conductance * vds}


def test_mirror_lag_of_a_flat_mirror_is_the_integrator():
    size = {"w": 9.3, "l": 10.0, "nf": 1}
    delay, _ = sizing.mirror_lag_delay_s(LinearMirror(0.0), size, 0.6, 0.6, 1.4, 20e-15, 200e-9, 10.0)
    assert delay == pytest.approx(sizing.ramp_delay_s(20e-15, 0.8, 200e-9, 10.0), rel=1e-3)


@pytest.mark.parametrize("conductance", [50e-12, 400e-12])
def test_mirror_lag_of_a_steep_mirror_against_its_closed_form(conductance):
    # second calculation: with I = g VDS, the node's distance from the flip obeys
    # C du/dt = -G S t - g u from u = swing at t0 = -g swing / (G S), so it arrives where
    # t = (C / g) (1 - exp(-g (t - t0) / C)), solved here by bisection
    from scipy.optimize import brentq
    capacitance, transconductance, slope, swing = 20e-15, 100e-9, 14.25, 0.8
    start = -conductance * swing / (transconductance * slope)
    closed = brentq(lambda t: t - capacitance / conductance * (1 - math.exp(-conductance * (t - start) / capacitance)),
                    1e-9, 1.0)
    delay, _ = sizing.mirror_lag_delay_s(LinearMirror(conductance), {"w": 9.3, "l": 10.0, "nf": 1}, 0.6, 0.6,
                                         0.6 + swing, capacitance, transconductance, slope)
    print(f"g = {conductance * 1e12:.0f} pS: {delay * 1e6:.2f} us against {closed * 1e6:.2f} us, C/g "
          f"{capacitance / conductance * 1e6:.2f} us")
    assert delay == pytest.approx(closed, rel=0.01)


def test_mirror_lag_needs_a_swing():
    with pytest.raises(ToolError, match="no swing"):
        sizing.mirror_lag_delay_s(LinearMirror(1e-10), {"w": 9.3, "l": 10.0}, 0.6, 0.9, 0.8, 20e-15, 1e-7, 10.0)


def test_ramp_delay_by_hand():
    # hand: sqrt(2 * 20 fF * 0.5 V / (200 nS * 10 V/s)) = sqrt(1e-8) = 100 us
    assert sizing.ramp_delay_s(20e-15, 0.5, 200e-9, 10.0) == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("trip_mv, start_mv", [(8.0, 40.0), (-8.0, -40.0)])
def test_measured_delay_counts_from_the_ramp_crossing(trip_mv, start_mv):
    # hand: 32 mV at 14.25 V/s is 2245.6 us, so a switch at 2345.6 us is 100 us late
    assert comparators.ramp_delay_us(2345.6, trip_mv, start_mv, 14.25) == pytest.approx(100.0, abs=0.1)


def test_switch_fingers_just_inside_and_past():
    assert sizing.switch_fingers(4000, 400) == 10
    assert sizing.switch_fingers(4001, 400) == 11
    assert sizing.switch_fingers(100, 400) == 1
    with pytest.raises(ToolError):
        sizing.switch_fingers(0, 400)


def test_pump_charge_by_hand():
    # hand: a whole half-sine into 0 V through 1 kohm carries 2 Vpk / (2 pi f R)
    assert sizing.pump_charge_c(0.4, 0.0, 1000.0) == pytest.approx(0.8 / (2 * math.pi * 8 * 1000), rel=1e-5)
    assert sizing.pump_charge_c(0.4, 0.4, 1000.0) == 0.0


def test_startup_cycles():
    # hand: near the peak the charge per cycle is small, so closing 20 mV on 47 uF takes cycles
    cycles = sizing.startup_cycles(0.4, 0.05, 0.03, 47e-6, 400.0)
    charge = sizing.pump_charge_c(0.4, 0.36, 498.0)
    assert cycles > 47e-6 * 0.02 / charge
    assert sizing.startup_cycles(0.4, 0.05, 0.03, 47e-6, math.inf) == math.inf


def measured(supply=48.0, trip=7.0, delay=100.0, sigma=3.0):
    corners = ("tt", "ss_cold", "ff_hot")
    offset = {label: {"mean_mv": trip, "sigma_mv": sigma, "copies": 200, "excess_kurtosis": 0.0}
              for label in ("total",) + comparators.MISMATCH_TYPES}
    return {"supply_na": dict.fromkeys(corners, supply), "trip_mv": dict.fromkeys(corners, trip),
            "delay_us": dict.fromkeys(corners, delay), "offset": offset}


def predicted(sign=1):
    corners = ("tt", "ss_cold", "ff_hot")
    return {"predictions": {"static_current_na": 50.0, "static_current_na_by_corner": dict.fromkeys(corners, 50.0),
                            "early_turnoff_mv_by_corner": dict.fromkeys(corners, sign * 8.0),
                            "delay_us": dict.fromkeys(corners, 100.0), "offset_sigma_mv": 3.0,
                            "offset_terms_mv": {"pair": 1.2, "load": 1.6, "sources": 2.0}}}


def test_comparator_pairs_by_hand():
    sizes = {"comp1": predicted(), "comp2": predicted(-1)}
    pairs = {pair["name"]: pair for pair in predict.comparator_pairs(sizes, {"comp1": measured(),
                                                                            "comp2": measured(trip=-7.0)})}
    assert pairs["comp1_supply_tt"]["ratio"] == pytest.approx(50 / 48)
    assert pairs["comp2_trip_tt"]["ratio"] == pytest.approx(8 / 7)
    # hand: comp1's NMOS term joins the pair and the load, sqrt(1.2^2 + 1.6^2) = 2.0 mV
    assert pairs["comp1_sigma_nmos"]["predicted"] == pytest.approx(2.0)
    assert pairs["comp2_sigma_nmos"]["predicted"] == pytest.approx(2.0)


@pytest.mark.parametrize("delay, listed", [(130.1, True), (129.9, False), (76.8, True), (77.0, False)])
def test_comparator_rows_just_past_and_inside(delay, listed):
    sizes = {"comp1": predicted(), "comp2": predicted(-1)}
    pairs = predict.comparator_pairs(sizes, {"comp1": measured(delay=delay), "comp2": measured(trip=-8.0)})
    names = {pair["name"] for pair in pairs if pair["ratio"] > predict.RATIO_LIMIT}
    assert ("comp1_delay_tt" in names) is listed


def test_comparator_rows_against_the_list():
    pairs = [{"name": "comp1_delay_tt", "ratio": 1.4}, {"name": "comp2_delay_tt", "ratio": 1.1}]
    listed = "predict:sky130:comp1_delay_tt   x\npredict:sky130:pump_drop_positive_tt  y\n"
    assert predict.check_rows(pairs, listed, "sky130", managed=("comp1_", "comp2_")) == []
    stale = listed + "predict:sky130:comp2_delay_tt   old\n"
    assert "now meets" in predict.check_rows(pairs, stale, "sky130", managed=("comp1_", "comp2_"))[0]
    assert "is not in signoff/pending" in predict.check_rows(pairs, "", "sky130", managed=("comp1_", "comp2_"))[0]


def test_offset_deck_zeroes_the_other_type():
    limits = spec.load(Path(__file__).resolve().parent.parent / "signoff" / "rectifier_sky130.limits.toml")
    rail = {"vddq_v": 0.65, "vssq_v": -0.9}
    deck = comparators.offset_deck(kits.SKY130, limits.corners["tt"], "comp1", "comp1.spice", rail, 0.7, 3,
                                   ("nmos",), 7.5)
    assert ".param sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5=0" in deck
    assert "nfet_g5v0d10v5=0" not in deck
    assert deck.count(" comp1\n") == 3 and "X2 IN VOUTP GP2" in deck
    # each copy's bias is the reference's current, 7.5 nA
    assert deck.count("IB2 VDDC IB2 7.5n") == 1
    assert f".option seed={comparators.SEED}\n" in deck
    assert ".option seed=21\n" in comparators.offset_deck(kits.SKY130, limits.corners["tt"], "comp1", "comp1.spice",
                                                          rail, 0.7, 1, ("nmos",), 7.5, seed=21)


def test_offset_deck_zeroes_every_mismatch_parameter_of_an_sg13g2_type():
    # The kit's mismatch file varies threshold, mobility, width and length of each device
    limits = spec.load(Path(__file__).resolve().parent.parent / "signoff" / "rectifier_sg13g2.limits.toml")
    rail = {"vddq_v": 1.0, "vssq_v": -0.83}
    deck = comparators.offset_deck(kits.SG13G2, limits.corners["tt"], "comp2", "comp2.spice", rail, 0.7, 2,
                                   ("pmos",), 10)
    zeroed = [line for line in deck.splitlines() if line.startswith(".param ") and line.endswith("=0")]
    assert zeroed == [f".param sg13g2_hv_nmos_{name}_mm=0" for name in ("delvto", "factuo", "dw", "dl")]
    assert ".lib" in deck and "mos_tt_mismatch" in deck


def test_offset_run_needs_every_trip():
    text = "trip_mv0 = 7.1\ntrip_mv2 = 6.9\n"
    with pytest.raises(ToolError, match=r"copies \[1\] of the offset deck on seed 20"):
        comparators.read_trips(text, 3, "run.log", 20)
    with pytest.raises(ToolError, match="not a finite number"):
        comparators.read_trips("trip_mv0 = 7.x\n", 1, "run.log", 20)


CYCLE_LOG = "run_end_s = 1.250000e-01\ncycle_supply_na = 3.98e+01\ngn_crossings = 2.000000e+00\n"


def test_cycle_run_reads_its_supply_and_crossings():
    assert comparators.read_cycle(CYCLE_LOG, "run.log") == (39.8, 2)
    assert comparators.read_cycle(CYCLE_LOG.replace("= 2.0", "= 14.0"), "run.log") == (39.8, 14)


@pytest.mark.parametrize("change, message", [
    (("cycle_supply_na = 3.98e+01\n", ""), "cycle_supply_na"),
    (("gn_crossings = 2.000000e+00\n", ""), "gn_crossings"),
    (("= 2.000000e+00", "= 0.000000e+00"), "close and end open"),
    (("= 2.000000e+00", "= 3.000000e+00"), "close and end open"),
    (("run_end_s = 1.250000e-01", "run_end_s = 9.000000e-02"), "not at its stop time"),
    (("cycle_supply_na = 3.98e+01", "cycle_supply_na = 3.x8e+01"), "cycle_supply_na")])
def test_cycle_run_with_a_missing_figure_an_open_switch_or_a_short_run_fails(change, message):
    with pytest.raises(ToolError, match=message):
        comparators.read_cycle(CYCLE_LOG.replace(*change), "run.log")


def test_largest_input_pairs_just_past_and_inside():
    sizes = {"comp1": predicted(), "comp2": predicted(-1)}
    sizes["comp2"]["predictions"]["largest_input"] = {"supply_na_by_corner": {"tt": 50.0}}
    for value, beyond in ((65.1, True), (64.9, False), (38.4, True), (38.5, False)):
        found = dict(measured(trip=-8.0), supply_largest_na={"tt": value})
        pairs = {pair["name"]: pair for pair in predict.comparator_pairs(sizes, {"comp1": measured(),
                                                                                "comp2": found})}
        assert (pairs["comp2_supply_largest_tt"]["ratio"] > predict.RATIO_LIMIT) is beyond, value
    assert "comp1_supply_largest_tt" not in pairs


@pytest.mark.parametrize("tag", ["sky130", "sg13g2"])
def test_cycle_supply_against_the_static_run(tag):
    # A second simulation: over one cycle at the largest input the switch is open for all but a few
    # milliseconds, so the cycle's mean lies near the static current at the specification's peak
    record = json.loads((ROOT / "build" / tag / "predict.json").read_text())
    found = record["measured"]["comp2"]
    for corner, value in found["supply_largest_na"].items():
        static = found["supply_na"][corner]
        print(f"{tag} {corner}: {value:.1f} nA over the cycle at the largest input, {static:.1f} nA static at 0.7 V")
        assert value == pytest.approx(static, rel=0.15)
