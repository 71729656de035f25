# Predictions against ngspice
import math
from pathlib import Path

from .errors import ToolError

RATIO_LIMIT = 1.3
PUMPS = {"positive": ("D1", "D2", "vddq_top_v", 1), "negative": ("D3", "D4", "vssq_bottom_v", -1)}


def ratio(predicted, measured):
    """The larger of predicted over measured and its inverse, both positive."""
    if not (math.isfinite(predicted) and math.isfinite(measured)) or predicted <= 0 or measured <= 0:
        raise ToolError(f"cannot compare a prediction of {predicted} with a measurement of {measured}")
    return max(predicted / measured, measured / predicted)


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
    """Keys of the open items that start with a prefix."""
    rows = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and not line.startswith("#") and words[0].startswith(prefix):
            rows.add(words[0])
    return rows


def check_rows(pairs, pending_text, tag):
    """Every pair beyond the limit must be listed, and every listed pump pair must still miss."""
    prefix = f"predict:{tag}:pump_drop_"
    expected = {f"predict:{tag}:{pair['name']}" for pair in pairs if pair["ratio"] > RATIO_LIMIT}
    listed = listed_rows(pending_text, prefix)
    problems = [f"{row} misses by more than {RATIO_LIMIT} and is not in signoff/pending" for row in sorted(expected - listed)]
    problems += [f"{row} is in signoff/pending but its pair now meets {RATIO_LIMIT}" for row in sorted(listed - expected)]
    return problems


def run(sizes, pending_path, tag, peak):
    pairs = drop_pairs(sizes, peak)
    try:
        text = Path(pending_path).read_text()
    except FileNotFoundError:
        raise ToolError(f"no list of open items at {pending_path}") from None
    return pairs, check_rows(pairs, text, tag)
