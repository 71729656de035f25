# Offset sigma pairs: pooled decks and the interval at their count
import numpy as np
import pytest

from walkchargesizer import comparators, kits, predict
from walkchargesizer.errors import ToolError

LOW_200, HIGH_200 = 0.91066, 1.10892


def test_sigma_interval_at_200_copies_by_hand():
    # hand: chi-square with 199 degrees of freedom has its 2.5% and 97.5% points at 161.83 and
    # 239.96, so sigma lies between sqrt(199 / 239.96) and sqrt(199 / 161.83) times the estimate
    low, high = predict.sigma_interval(200)
    print(f"200 copies: {low:.4f} to {high:.4f}")
    assert low == pytest.approx(0.9107, abs=1e-4)
    assert high == pytest.approx(1.1089, abs=1e-4)


def test_sigma_interval_at_30_copies_by_hand():
    # hand: 29 / 45.72 and 29 / 16.05 under the root
    low, high = predict.sigma_interval(30)
    assert low == pytest.approx(0.796, abs=1e-3)
    assert high == pytest.approx(1.344, abs=1e-3)


def test_sigma_interval_holds_the_true_sigma_in_95_of_100_draws():
    # second calculation: normal samples of 200 on a fixed seed
    rng = np.random.default_rng(5)
    low, high = predict.sigma_interval(200)
    estimates = rng.standard_normal((4000, 200)).std(axis=1, ddof=1)
    covered = np.mean((low * estimates <= 1.0) & (1.0 <= high * estimates))
    below = np.mean(high * estimates < 1.0)
    print(f"true sigma inside the interval in {covered:.3f} of 4000 runs, above it in {below:.3f}")
    assert covered == pytest.approx(0.95, abs=0.012)
    assert below == pytest.approx(0.025, abs=0.008)


@pytest.mark.parametrize("copies", [1, 0, "200", 200.0, None])
def test_sigma_interval_needs_a_whole_count_of_two_or_more(copies):
    with pytest.raises(ToolError, match="at least 2 copies"):
        predict.sigma_interval(copies)


def test_ratio_interval_of_an_exact_prediction():
    # hand: the true sigma may be 1.1089 times the estimate or the estimate over 0.9107 (1.0981
    # times it), so the ratio reaches 1.1089
    least, most = predict.ratio_interval(2.0, 2.0, 200)
    assert least == 1.0
    assert most == pytest.approx(HIGH_200, rel=1e-4)


def test_ratio_interval_refuses_a_garbled_sigma():
    with pytest.raises(ToolError, match="cannot compare"):
        predict.ratio_interval(2.0, float("nan"), 200)
    with pytest.raises(ToolError, match="cannot compare"):
        predict.ratio_interval(2.0, 0.0, 200)


def sigma_pair(predicted, measured, copies=200):
    return predict.sigma_pair("comp1_sigma_total", predicted,
                              {"sigma_mv": measured, "copies": copies, "excess_kurtosis": 0.0})


@pytest.mark.parametrize("predicted, measured, said", [
    (1.301, 1.0, "beyond"),
    (1.0, 1.301, "beyond"),
    (1.299, 1.0, "undecided"),
    (1.0, 1.299, "undecided"),
    # the interval's far end just inside and just past 1.3, predicted above measured
    (1.3 * LOW_200 * 0.9999, 1.0, "meets"),
    (1.3 * LOW_200 * 1.0001, 1.0, "undecided"),
    # and predicted below measured
    (1.0, 1.3 / HIGH_200 * 0.9999, "meets"),
    (1.0, 1.3 / HIGH_200 * 1.0001, "undecided"),
])
def test_verdict_just_inside_and_past(predicted, measured, said):
    assert predict.verdict(sigma_pair(predicted, measured)) == said


def test_verdict_in_both_orders_at_one_ratio():
    # hand: at a ratio of 1.18 a prediction above the estimate reaches 1.18 / 0.9107 = 1.296,
    # one below it reaches 1.18 * 1.1089 = 1.309
    above, below = sigma_pair(1.18, 1.0), sigma_pair(1.0, 1.18)
    assert above["ratio"] == pytest.approx(below["ratio"])
    assert above["interval"][1] == pytest.approx(1.2958, abs=1e-3)
    assert below["interval"][1] == pytest.approx(1.3085, abs=1e-3)
    assert predict.verdict(above) == "meets"
    assert predict.verdict(below) == "undecided"


def test_more_copies_decide_a_pair():
    assert predict.verdict(sigma_pair(1.2, 1.0, 30)) == "undecided"
    assert predict.verdict(sigma_pair(1.2, 1.0, 2000)) == "meets"


def test_a_pair_without_an_interval_is_judged_by_its_ratio():
    assert predict.verdict({"ratio": 1.299}) == "meets"
    assert predict.verdict({"ratio": 1.301}) == "beyond"


UNDECIDED = "predict:sg13g2:comp1_sigma_total   undecided at 200 copies: predicted 2.19 mV, ngspice 2.60 mV\n"
BEYOND = "predict:sg13g2:comp1_sigma_total   predicted 2.19 mV, ngspice 3.00 mV, ratio 1.37\n"


def check(pair, listed):
    return predict.check_rows([pair], listed, "sg13g2", managed=("comp1_",))


def test_an_undecided_pair_is_listed_as_undecided():
    pair = sigma_pair(2.19, 2.6)
    assert predict.verdict(pair) == "undecided"
    assert check(pair, UNDECIDED) == []
    assert "not in signoff/pending" in check(pair, "")[0]
    assert "says otherwise" in check(pair, BEYOND)[0]


def test_a_pair_beyond_is_not_listed_as_undecided():
    pair = sigma_pair(2.19, 3.0)
    assert check(pair, BEYOND) == []
    assert "says otherwise" in check(pair, UNDECIDED)[0]


def test_a_listed_pair_that_meets_is_stale():
    assert "now meets" in check(sigma_pair(2.19, 2.2), UNDECIDED)[0]


def deck(*trips):
    return "".join(f"trip_mv{copy} = {value}\ncrossings{copy} = 1\n" for copy, value in enumerate(trips))


def test_pooled_trips_keep_deck_order():
    trips = comparators.pool_trips([(deck(7.0, 8.0), "a/run.log", 17), (deck(6.0, 9.5), "b/run.log", 18)], 2)
    assert list(trips) == [7.0, 8.0, 6.0, 9.5]


@pytest.mark.parametrize("text, message", [
    ("trip_mv0 = 7.0\ncrossings0 = 1\n", r"copies \[1\] of the offset deck on seed 18.*b/run.log"),
    ("trip_mv0 = 7.0\ntrip_mv1 = 8.x\n", "not a finite number"),
    ("trip_mv0 = 7.0\ntrip_mv1 = 8.0 mV\n", r"copies \[1\]"),
    ("", r"copies \[0, 1\]"),
    (deck(7.0, 8.0).replace("crossings1 = 1", "crossings1 = 2"), "copy 1 .* seed 18 crosses 0 V 2 times"),
    (deck(7.0, 8.0).replace("crossings0 = 1", "crossings0 = 0"), "copy 0 .* seed 18 crosses 0 V 0 times"),
    (deck(7.0, 8.0).replace("crossings1 = 1\n", ""), "copy 1 .* seed 18 printed no crossing count"),
    (deck(7.0, 8.0) + "trip_mv2 = 9.0\n", "holds trip_mv2 beyond its 2 copies"),
])
def test_pooled_run_with_a_missing_or_garbled_trip_fails(text, message):
    with pytest.raises(ToolError, match=message):
        comparators.pool_trips([(deck(7.0, 8.0), "a/run.log", 17), (text, "b/run.log", 18)], 2)


def test_offset_figures_by_hand():
    # hand: trips of 5 and 9 mV in equal numbers have mean 7 mV, a fourth moment of 16 over a
    # squared variance of 16, so excess kurtosis 1 - 3 = -2, and 200 of them sigma
    # 2 sqrt(200 / 199) mV
    figures = comparators.offset_figures(np.array([5.0, 9.0] * 100))
    assert figures["mean_mv"] == pytest.approx(7.0)
    assert figures["sigma_mv"] == pytest.approx(2 * (200 / 199) ** 0.5)
    assert figures["copies"] == 200
    assert figures["excess_kurtosis"] == pytest.approx(-2.0)


def test_pooled_run_needs_a_deck():
    with pytest.raises(ToolError, match="no decks"):
        comparators.pool_trips([], 2)


@pytest.mark.parametrize("kit", [kits.SKY130, kits.SG13G2])
def test_decks_hold_at_least_200_copies(kit):
    assert comparators.deck_count(kit) * comparators.deck_copies(kit) >= 200


def test_run_report_prints_once_a_run_has_ended(capsys):
    report = comparators.RunReport([("comp1", "offset", "total", "000"), ("comp1", "offset", "total", "001"),
                                    ("comp1", "timing", "tt")])
    report(("comp1", "offset", "total", "000"), 1.5)
    assert capsys.readouterr().out == ""
    report(("comp1", "offset", "total", "001"), 2.0)
    report(("comp1", "timing", "tt"), 0.5)
    assert capsys.readouterr().out.splitlines() == ["predict: comp1 offset total took 3.5 s of CPU in 2 decks",
                                                    "predict: comp1 timing tt took 0.5 s of CPU"]
