# Predictions against ngspice
import math
from pathlib import Path

from scipy.stats import chi2

from .errors import ToolError

RATIO_LIMIT = 1.3
CONFIDENCE = 0.95
PUMPS = {"positive": ("D1", "D2", "vddq_top_v", 1), "negative": ("D3", "D4", "vssq_bottom_v", -1)}


def ratio(predicted, measured):
    """The larger of predicted over measured and its inverse, both positive."""
    if not (math.isfinite(predicted) and math.isfinite(measured)) or predicted <= 0 or measured <= 0:
        raise ToolError(f"cannot compare a prediction of {predicted} with a measurement of {measured}")
    return max(predicted / measured, measured / predicted)


def sigma_interval(copies, confidence=CONFIDENCE):
    """Bounds on the true sigma as multiples of a sample sigma from copies normal draws.

    The sample variance times (copies - 1) over the true variance is chi-square with
    copies - 1 degrees of freedom, and each tail holds half of what the confidence leaves.
    """
    if not isinstance(copies, int) or copies < 2:
        raise ToolError(f"a sigma needs at least 2 copies, not {copies!r}")
    freedom = copies - 1
    tail = (1 - confidence) / 2
    return math.sqrt(freedom / chi2.ppf(1 - tail, freedom)), math.sqrt(freedom / chi2.ppf(tail, freedom))


def ratio_interval(predicted, measured, copies):
    """The interval of the ratio (the larger of predicted over true and its inverse) over the
    interval of the true sigma behind a measured sigma from copies draws."""
    # Refuse a figure that is not positive and finite before dividing by it
    ratio(predicted, measured)
    low, high = sigma_interval(copies)
    ends = [predicted / (measured * high), predicted / (measured * low)]
    folded = [max(end, 1 / end) for end in ends]
    least = 1.0 if ends[0] <= 1 <= ends[1] else min(folded)
    return least, max(folded)


def verdict(pair):
    """meets, beyond (the ratio passes the limit) or undecided (its interval reaches past it)."""
    if pair["ratio"] > RATIO_LIMIT:
        return "beyond"
    if "interval" in pair and pair["interval"][1] > RATIO_LIMIT:
        return "undecided"
    return "meets"


def drop_pairs(sizes, peak):
    """Mean drop of each pump's two diodes: the study's at the pump current, and the bench's.

    At the top of its ripple a pump's output sits 2 Vpk less its two drops from GND, so the
    bench's drop is half of what the rail misses of 2 Vpk.
    """
    pairs = []
    for corner, by_peak in sizes["rails"].items():
        rail = by_peak.get(peak)
        if rail is None or "simulated" not in rail:
            raise ToolError(f"no simulated rails at {corner} and {peak} V peak: run the pumps bench first (make pumps)")
        for pump, (first, second, figure, sign) in PUMPS.items():
            predicted = (rail["predicted"]["drops_v"][first] + rail["predicted"]["drops_v"][second]) / 2
            measured = (2 * float(peak) - sign * rail["simulated"][figure]) / 2
            pairs.append({"name": f"pump_drop_{pump}_{corner}", "corner": corner, "predicted_v": predicted,
                          "measured_v": measured, "ratio": ratio(predicted, measured)})
    return pairs


def listed_rows(pending_text, prefix):
    """Keys of the open items that start with a prefix, with their reasons."""
    rows = {}
    for line in pending_text.splitlines():
        words = line.split(maxsplit=1)
        if words and not line.startswith("#") and words[0].startswith(prefix):
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows


def check_rows(pairs, pending_text, tag, managed=("pump_drop_",)):
    """Every pair beyond the limit or undecided must be listed, an undecided one with a reason that
    says so, and every listed row of the managed kinds must still miss or be undecided."""
    expected = {f"predict:{tag}:{pair['name']}": verdict(pair) for pair in pairs if verdict(pair) != "meets"}
    listed = {}
    for kind in managed:
        listed.update(listed_rows(pending_text, f"predict:{tag}:{kind}"))
    problems = []
    for row, said in sorted(expected.items()):
        if row not in listed:
            problems.append(f"{row} is {said} at {RATIO_LIMIT} and is not in signoff/pending")
        elif ("undecided" in listed[row]) != (said == "undecided"):
            problems.append(f"{row} is {said} at {RATIO_LIMIT}, but its reason in signoff/pending says otherwise")
    problems += [f"{row} is in signoff/pending but its pair now meets {RATIO_LIMIT}"
                 for row in sorted(set(listed) - set(expected))]
    return problems


# Offset terms of each comparator by the role of the device type whose mismatch makes them
TERMS = {"comp1": {"nmos": ("pair", "load"), "pmos": ("sources",)},
         "comp2": {"pmos": ("pair", "load"), "nmos": ("sources",)}}


def comparator_pairs(sizes, measured):
    """Predicted supply current, trip, delay and offset sigma of each comparator against ngspice."""
    pairs = []
    for name, found in measured.items():
        predictions = sizes[name]["predictions"]
        for corner, value in found["supply_na"].items():
            pairs.append(pair(f"{name}_supply_{corner}", corner, predictions["static_current_na_by_corner"][corner],
                              value, "nA"))
        for corner, value in found.get("supply_largest_na", {}).items():
            pairs.append(pair(f"{name}_supply_largest_{corner}", corner,
                              predictions["largest_input"]["supply_na_by_corner"][corner], value, "nA"))
        for corner, value in found["trip_mv"].items():
            pairs.append(pair(f"{name}_trip_{corner}", corner, abs(predictions["early_turnoff_mv_by_corner"][corner]),
                              abs(value), "mV"))
        for corner, value in found["delay_us"].items():
            pairs.append(pair(f"{name}_delay_{corner}", corner, predictions["delay_us"][corner], value, "us"))
        terms = predictions["offset_terms_mv"]
        for device, parts in TERMS[name].items():
            predicted = sum(terms[part] ** 2 for part in parts) ** 0.5
            pairs.append(sigma_pair(f"{name}_sigma_{device}", predicted, found["offset"][device]))
        pairs.append(sigma_pair(f"{name}_sigma_total", predictions["offset_sigma_mv"], found["offset"]["total"]))
    return pairs


def sigma_pair(name, predicted, offset):
    """A predicted offset sigma against a Monte Carlo's, with the ratio's interval at its count."""
    found = pair(name, "tt", predicted, offset["sigma_mv"], "mV")
    found["copies"] = offset["copies"]
    found["interval"] = ratio_interval(predicted, offset["sigma_mv"], offset["copies"])
    found["excess_kurtosis"] = offset["excess_kurtosis"]
    return found


def cell_pairs(sizes, benches, comparators_measured, leaks_at_simulated):
    """The reference's current at each corner against its bench, the whole supply current at each
    corner against the cell benches, and the clamp's and the positive keep-off device's leakage at
    ff_hot against theirs.

    The whole measured supply is each comparator's current from its timing run, scaled by the
    reference bench's current over the predicted one (the timing runs take the predicted current
    as an ideal source), with the reference bench's own two branches (its supply less its two
    outputs), the clamp bench's current and both keep-off devices' currents.
    leaks_at_simulated holds the clamp and keep-off predictions at the pumps bench's rails.
    """
    pairs = []
    reference = sizes["reference"]["predictions"]["current_na"]
    for corner, predicted in reference.items():
        bench = benches["reference"][corner]
        pairs.append(pair(f"reference_current_{corner}", corner, predicted, bench["current_na"], "nA"))
        ratio_bias = bench["current_na"] / predicted
        clamp = benches["clamp"][corner]
        measured = (sum(comparators_measured[name]["supply_na"][corner] for name in ("comp1", "comp2")) * ratio_bias
                    + bench["supply_na"] - 2 * bench["current_na"] + clamp["current_na"]
                    + abs(clamp["keepoff_positive_na"]) + abs(clamp["keepoff_negative_na"]))
        pairs.append(pair(f"supply_{corner}", corner, sizes["supply_current"][corner]["total_na"], measured, "nA"))
    hot = benches["clamp"]["ff_hot"]
    pairs.append(pair("clamp_leak_ff_hot", "ff_hot", leaks_at_simulated["clamp_na"], hot["current_na"], "nA"))
    pairs.append(pair("keepoff_positive_ff_hot", "ff_hot", leaks_at_simulated["keepoff_positive_na"],
                      abs(hot["keepoff_positive_na"]), "nA"))
    return pairs


def pair(name, corner, predicted, measured, unit):
    return {"name": name, "corner": corner, "predicted": predicted, "measured": measured, "unit": unit,
            "ratio": ratio(predicted, measured)}


def pending_text(pending_path):
    try:
        return Path(pending_path).read_text()
    except FileNotFoundError:
        raise ToolError(f"no list of open items at {pending_path}") from None


def run(sizes, pending_path, tag, peak):
    pairs = drop_pairs(sizes, peak)
    return pairs, check_rows(pairs, pending_text(pending_path), tag)
