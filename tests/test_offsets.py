# The offset runs outside CI: one copy a deck, one crossing a sweep, and the report's hash
import dataclasses
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from walkchargesizer import comparators, kits, ngspice, offsets, spec
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "tests" / "cases" / "offset_logs"
SNAPSHOT = ROOT / "tests" / "cases" / "sky130_snapshot"
LIMITS = {kit.tag: ROOT / "signoff" / f"rectifier_{kit.tag}.limits.toml" for kit in (kits.SKY130, kits.SG13G2)}


# One copy a deck where the comparators have hysteresis

def test_a_kit_with_hysteresis_takes_one_copy_a_deck():
    assert comparators.deck_copies(kits.SG13G2) == 1
    with pytest.raises(ToolError, match="take one copy, not 5"):
        comparators.deck_copies(dataclasses.replace(kits.SG13G2, offset_deck_copies=5))
    # a kit without hysteresis may pool larger decks
    assert comparators.deck_copies(dataclasses.replace(kits.SKY130, offset_deck_copies=5)) == 5


def test_a_five_copy_log_with_repeated_trips_fails():
    # An SG13G2 offset deck of five comp2 copies at tt on seed 17, both mismatch types (2026-12-25).
    # All five copies gave -2.206 mV, the trip that the first copy's draw gives alone in
    # one_copy_sg13g2.txt: the other four flipped with it
    text = (LOGS / "five_copies_sg13g2.txt").read_text()
    trips = [ngspice.figures(text)[f"trip_mv{copy}"] for copy in range(5)]
    assert len(set(trips)) == 1
    with pytest.raises(ToolError, match="holds trip_mv1, trip_mv2, trip_mv3, trip_mv4 beyond its 1 copy"):
        comparators.read_trips(text, 1, "five_copies_sg13g2.txt", 17)


def test_a_one_copy_log_passes():
    # One SG13G2 deck of make offsets (comp2, both mismatch types, seed 17, 2026-12-25)
    text = (LOGS / "one_copy_sg13g2.txt").read_text()
    trips = comparators.read_trips(text, 1, "one_copy_sg13g2.txt", 17)
    assert list(trips) == [pytest.approx(-2.20596)]


# The crossing count, on stand-in outputs swept as the offset deck sweeps

SWEEP = np.arange(35.0, -15.0 - 0.25, -0.5)


def standin_deck(expression):
    """A deck that sweeps VDIFF over the offset window and prints the trip and crossing count of a
    behavioural output, in place of a comparator's."""
    lines = ["* stand-in output for the offset deck's crossing count", "VDIFF IN 0 0", f"B1 OUT 0 V = {expression}",
             "R1 OUT 0 1k", ".control", "dc VDIFF 0.035 -0.015 -0.0005", "meas dc trip0 when v(out)=0 rise=1",
             "let trip_mv0 = trip0 * 1000", "print trip_mv0", *comparators.crossing_lines("v(out)", "crossings0"),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_standin(expression, folder):
    ngspice.executable()
    text, _ = ngspice.run(standin_deck(expression), folder, "")
    return text


def test_crossing_count_against_numpy_on_a_sine(tmp_path):
    # second calculation: the sign changes of sin(v / 1 mV + 0.3) on the same 101 points
    text = run_standin("sin(v(in) * 1000 + 0.3)", tmp_path)
    expected = int(np.sum(np.diff(np.sin(SWEEP + 0.3) > 0) != 0))
    assert expected == 16
    assert ngspice.figures(text)["crossings0"] == expected


def test_one_crossing_passes_with_its_trip(tmp_path):
    # hand: tanh((5 mV - VDIFF) / 1 mV) crosses 0 V once, rising, at 5 mV
    text = run_standin("tanh((0.005 - v(in)) * 1000)", tmp_path)
    trips = comparators.read_trips(text, 1, "standin", 0)
    assert trips[0] == pytest.approx(5.0, abs=0.01)


def test_a_second_crossing_fails(tmp_path):
    # hand: (VDIFF - 2 mV)(VDIFF - 12 mV) changes sign at 12 mV and again at 2 mV; no copy did so in
    # 240 five-copy SG13G2 decks (2026-12-25), so a stand-in output shows the rule
    text = run_standin("(v(in) - 0.002) * (v(in) - 0.012) * 10000", tmp_path)
    with pytest.raises(ToolError, match="copy 0 of the offset deck on seed 0 crosses 0 V 2 times"):
        comparators.read_trips(text, 1, "standin", 0)


def test_no_crossing_fails(tmp_path):
    # ngspice's measure reports the missing crossing, which voids the run
    with pytest.raises(ToolError, match="measure +trip0"):
        run_standin("0.5 + v(in)", tmp_path)


# The report and its hash

@pytest.fixture
def build(tmp_path):
    """A build folder of the SKY130 snapshot's sizes and netlists."""
    folder = tmp_path / "build"
    shutil.copytree(SNAPSHOT, folder)
    return folder


def digest_of(build, kit=kits.SKY130):
    sizes = json.loads((build / "sizes.json").read_text())
    return offsets.fingerprint(kit, spec.load(LIMITS[kit.tag]), sizes, build)


def test_the_hash_follows_the_comparators_only(build, tmp_path):
    first = digest_of(build)
    # the same files in another folder give the same hash
    other = tmp_path / "elsewhere"
    shutil.copytree(build, other)
    assert digest_of(other) == first
    # another cell's size leaves it
    sizes = json.loads((build / "sizes.json").read_text())
    sizes["switch_p"]["devices"]["switch"]["w"] = 1.0
    (build / "sizes.json").write_text(json.dumps(sizes))
    assert digest_of(build) == first
    # a comparator's size, its bias and the rails at tt change it
    for change in (lambda s: s["comp2"]["devices"]["input"].update(w=11.0),
                   lambda s: s["comp1"]["bias"]["ibias_na_by_corner"].update(tt=7.6),
                   lambda s: s["rails"]["tt"]["0.7"]["simulated"].update(vddq_v=1.0)):
        changed = json.loads(json.dumps(sizes))
        change(changed)
        (build / "sizes.json").write_text(json.dumps(changed))
        assert digest_of(build) != first
    (build / "sizes.json").write_text(json.dumps(sizes))
    # and so does a comparator netlist
    netlist = build / "netlists" / "comp1.spice"
    netlist.write_text(netlist.read_text().replace("W=10.0", "W=10.5", 1))
    assert digest_of(build) != first


def test_the_hash_follows_the_compiled_models(build, tmp_path, monkeypatch):
    print("offsets: a change of a compiled model that the runs load must change the hash")
    library = tmp_path / "models" / "model.osdi"
    library.parent.mkdir()
    library.write_bytes(b"first")
    kit_class = type(kits.SKY130)
    monkeypatch.setattr(kit_class, "spiceinit", lambda self: f"set num_threads=1\nosdi {library}\n")
    first = digest_of(build)
    library.write_bytes(b"second")
    assert digest_of(build) != first
    library.unlink()
    with pytest.raises(ToolError, match="not there"):
        digest_of(build)


def found(sigma=2.0):
    figures = {"mean_mv": 7.0, "sigma_mv": sigma, "copies": 200, "excess_kurtosis": -0.1, "cpu_s": 60.0}
    return {name: {label: dict(figures) for label in offsets.LABELS} for name in comparators.COMPARATORS}


@pytest.fixture
def report(build, tmp_path):
    sizes = json.loads((build / "sizes.json").read_text())
    path = tmp_path / "offset_sky130.txt"
    offsets.write_report(path, kits.SKY130, sizes, found(), "a" * 64)
    return path


def test_a_report_reads_back(report):
    back = offsets.read_report(report, kits.SKY130, "a" * 64)
    assert back["comp2"]["pmos"] == {"mean_mv": 7.0, "sigma_mv": 2.0, "copies": 200, "excess_kurtosis": -0.1,
                                     "cpu_s": 60.0}


def test_a_stale_report_fails(report):
    with pytest.raises(ToolError, match="stale: .* hash aaaaaaaaaaaa, and the build's is bbbbbbbbbbbb; "
                                         "run make offsets KIT=sky130"):
        offsets.read_report(report, kits.SKY130, "b" * 64)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(ToolError, match="no offset report at .*; run make offsets KIT=sg13g2"):
        offsets.read_report(tmp_path / "offset_sg13g2.txt", kits.SG13G2, "a" * 64)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" 2.000 ", " 2.0x0 ", 1), "sigma_mv '2.0x0' is not a number"),
    (lambda text: text.replace("comp1 nmos 200", "comp1 nmos 200 extra"), "cannot read"),
    (lambda text: text.replace("\nend\n", "\n"), "cut short"),
    (lambda text: text.replace("hash " + "a" * 64 + "\n", ""), "names no hash"),
    (lambda text: text.replace("kit sky130", "kit nokit"), "a report of kit nokit, not sky130"),
    (lambda text: text.replace("comp2 total 200", "comp2 total 199"), "pools 199 copies, not 200"),
    (lambda text: text.replace("comp2 total", "comp2 nmos"), "comp2', 'nmos'\\) twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("comp1 pmos"))
     .replace("runs 6", "runs 5") + "\n", "lacks the runs \\[\\('comp1', 'pmos'\\)\\]"),
])
def test_a_garbled_report_fails(report, change, message):
    report.write_text(change(report.read_text()))
    with pytest.raises(ToolError, match=message):
        offsets.read_report(report, kits.SKY130, "a" * 64)


def test_the_report_gives_each_pair_by_hand(report):
    # hand: the snapshot predicts comp1's total sigma at 3.299 mV, so against 2.0 mV the ratio is
    # 1.6495, beyond 1.3
    line = next(line for line in report.read_text().splitlines() if line.startswith("comp1 total"))
    words = line.split()
    assert words[6] == "3.299" and float(words[7]) == pytest.approx(1.6495, abs=6e-4) and words[10] == "beyond"
