# Rating bench: pairs, figures, check, report
import json
import re
from pathlib import Path

import pytest

import reportcheck

from walkchargesizer import cells, kits, ngspice, rating, spec
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SKY130 = kits.kit("sky130")
SG13G2 = kits.kit("ihp-sg13g2")


def probe_cell():
    """A MOSFET with its body on ground and a resistor, across the probe deck's MID."""
    return cells.Cell("probe", ("A", "B", "GND"), (
        cells.Device("M1", cells.NHV, 1.0, 1.0, 1, "A", "MID", "B", "GND"),
        cells.Device("RR", cells.RESISTOR, 0.35, 10.0, 1, "MID", "", "B", "A"),
    ))


def probe_pairs():
    return rating.pairs(rating.Instance("XP", probe_cell(), {"A": "IN", "B": "OUT", "GND": "GND"}))


def test_pairs_of_a_hand_made_cell():
    found = {pair.figure: pair for pair in probe_pairs()}
    print("pairs:", ", ".join(f"{name} {pair.nodes}" for name, pair in found.items()))
    assert [pair.name for pair in found.values() if pair.label == "probe.M1"] == ["d-g", "d-s", "d-b", "g-s",
                                                                                  "g-b", "s-b"]
    assert [pair.name for pair in found.values() if pair.label == "probe.RR"] == ["d-s", "d-b", "s-b"]

    # Ports go to the outer nets, the inner net into the instance, and ground to nothing
    assert found["probe_m1_dg"].nodes == ("in", "xp.mid")
    assert found["probe_m1_db"].nodes == ("in", "")
    assert found["probe_rr_sb"].nodes == ("out", "in")
    assert rating.difference(found["probe_m1_db"]) == "v(in)"


def test_every_device_of_the_deck_has_its_pairs():
    sizes = json.loads((CASES / "sky130_snapshot" / "sizes.json").read_text())
    body = rating.BENCH.read_text().partition("\n")[2]
    found = rating.instances(body, sizes)
    assert sorted(instance.cell.name for instance in found) == sorted(cells.CELLS)
    for instance in found:
        found_pairs = rating.pairs(instance)
        for device in instance.cell.devices():
            count = sum(pair.device is device for pair in found_pairs)
            assert count == (3 if device.role == cells.RESISTOR else 6), f"{instance.cell.name}.{device.name}"
    print(f"deck: {sum(len(rating.pairs(instance)) for instance in found)} pairs in {len(found)} cells")


def test_ngspice_names_of_the_pairs(tmp_path):
    # hand: IN peaks at 1 V, MID at 0.75 V and OUT at 0.5 V, all in phase
    ngspice.executable()
    found = probe_pairs()
    deck = rating.place((CASES / "rating_probe.sp").read_text(), found, "rating_probe.sp")
    text, _ = ngspice.run(deck, tmp_path, "set num_threads=1\n")
    figures = ngspice.figures(text)
    wanted = {"probe_m1_dg": 0.25, "probe_m1_ds": 0.5, "probe_m1_db": 1.0, "probe_m1_gs": 0.25,
              "probe_m1_gb": 0.75, "probe_m1_sb": 0.5, "probe_rr_ds": 0.25, "probe_rr_db": 0.25, "probe_rr_sb": 0.5}
    for name, value in wanted.items():
        print(f"ngspice: {name} = {figures[name]:.4f} V, by hand {value} V")
        assert figures[name] == pytest.approx(value, rel=1e-3)


def run_text(values, end_s=None, cycles=rating.CYCLES):
    """A run's log as ngspice prints it, for the probe's pairs."""
    lines = ["Transient analysis time = 12.5", f"run_end_s = {cycles / 8 if end_s is None else end_s:e}"]
    lines += [f"final_{name}_v = {value}" for name, value in zip(rating.FINALS, (1.5, -1.5, 3.6, -2.0))]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def probe_values(value=1.0):
    return {pair.figure: value for pair in probe_pairs()}


def test_run_read():
    record = rating.read_run(run_text(probe_values()), probe_pairs())
    assert record["finals"]["vssq"] == -2.0
    assert record["cpu_per_cycle_s"] == pytest.approx(12.5 / rating.CYCLES)
    assert len(record["pairs"]) == 9


def test_missing_figure_fails():
    values = probe_values()
    del values["probe_rr_sb"]
    with pytest.raises(ToolError, match="probe_rr_sb"):
        rating.read_run(run_text(values), probe_pairs())
    with pytest.raises(ToolError, match="final_vddq_v"):
        rating.read_run(run_text(probe_values()).replace("final_vddq_v", "final_vdd"), probe_pairs())
    with pytest.raises(ToolError, match="transient analysis time"):
        rating.read_run(run_text(probe_values()).replace("Transient", "Transitory"), probe_pairs())


def test_garbled_figure_fails():
    for garbled in ("1.2x", "nan", "inf", "-0.5"):
        values = probe_values()
        values["probe_m1_gb"] = garbled
        with pytest.raises(ToolError):
            rating.read_run(run_text(values), probe_pairs())
    with pytest.raises(ToolError, match="more than once"):
        rating.read_run(run_text(probe_values()) + "probe_m1_gb = 0.5\n", probe_pairs())


def test_stopped_run_fails():
    stop = rating.CYCLES / 8
    with pytest.raises(ToolError, match="stop time"):
        rating.read_run(run_text(probe_values(), end_s=stop / 2), probe_pairs())
    rating.read_run(run_text(probe_values(), end_s=stop + 1e-9), probe_pairs())
    text = "doAnalyses: TRAN:  Timestep too small; time = 1.2, timestep = 1e-16\n" + run_text(probe_values())
    with pytest.raises(ToolError, match="Timestep too small"):
        rating.read_run(text, probe_pairs())


def test_rating_just_inside_and_just_past():
    # hand: both of the probe's parts are held to 5.5 V on SKY130
    inside = rating.assess(SKY130, probe_pairs(), probe_values(5.5))
    assert not any(device["over"] for device in inside.values())
    values = probe_values(5.0)
    values["probe_rr_db"] = 5.5001
    past = rating.assess(SKY130, probe_pairs(), values)
    assert past["probe.RR"]["over"] and past["probe.RR"]["pair"] == "d-b"
    assert not past["probe.M1"]["over"]
    assert past["probe.RR"]["source"] == SKY130.part("res_xhigh_po").rating_source
    assert rating.over({"tt": {"devices": past}}) == [("tt", "probe.RR")]


def test_largest_pair_of_a_device():
    values = probe_values(1.0)
    values["probe_m1_gs"] = 2.0
    values["probe_m1_sb"] = 1.5
    assert rating.assess(SKY130, probe_pairs(), values)["probe.M1"]["pair"] == "g-s"


def test_worst_device_in_both_orders():
    # hand: 1.6 V of 1.65 V is 97% of a rating, 3.0 V of 3.3 V only 91%, though the larger voltage
    thin = {"largest_v": 1.6, "rating_v": 1.65}
    thick = {"largest_v": 3.0, "rating_v": 3.3}
    assert rating.worst({"a": thin, "b": thick}) == "a"
    assert rating.worst({"b": thick, "a": thin}) == "a"
    low = {"largest_v": 2.0, "rating_v": 5.5}
    high = {"largest_v": 2.1, "rating_v": 5.5}
    assert rating.worst({"low": low, "high": high}) == "high"
    assert rating.worst({"high": high, "low": low}) == "high"


def test_missing_corner_fails():
    with pytest.raises(ToolError, match="ss_cold"):
        rating.check_corners({"tt": {}, "ff_hot": {}}, ("tt", "ss_cold", "ff_hot"))


def test_missing_largest_input_fails():
    with pytest.raises(ToolError, match="largest_input_v"):
        rating.largest_input_v({"kit": "sky130"})
    with pytest.raises(ToolError, match="not a number"):
        rating.largest_input_v({"ratings": {"largest_input_v": "high"}})
    assert rating.largest_input_v({"ratings": {"largest_input_v": 1.58}}) == 1.58


def corner_record(value):
    devices = rating.assess(SKY130, probe_pairs(), probe_values(value))
    return {"cpu_per_cycle_s": 2.5, "finals": dict(zip(rating.FINALS, (1.5, -1.5, 3.6, -2.0))),
            "devices": devices, "worst": rating.worst(devices)}


def test_report_read_back(tmp_path):
    path = tmp_path / "rating_sky130.txt"
    rating.write_report(path, SKY130, "build/sky130/sizes.json", 1.58, rating.CYCLES,
                        {"tt": corner_record(2.0), "ff_hot": corner_record(5.6)}, "2026-12-24")
    print(path.read_text())
    report = rating.read_report(path)
    assert report["kit"] == "sky130" and report["date"] == "2026-12-24"
    assert report["largest_input_v"] == 1.58
    assert report["corners"]["ff_hot"]["devices"]["probe.RR"]["over"]
    assert report["corners"]["tt"]["devices"]["probe.M1"]["source"] == kits.SKY130_RATING
    assert rating.over(report["corners"]) == [("ff_hot", "probe.M1"), ("ff_hot", "probe.RR")]


def test_worst_device_may_tie_at_the_report_precision(tmp_path):
    # Two devices equal to 0.1 mV: the written worst, picked at full precision, may be the second
    print("rating: a named worst device that ties another in the report reads back")
    good = (CASES / "rating_report.txt").read_text()
    rows = [line for line in good.splitlines() if line.startswith("device tt ")]
    top = next(line for line in rows if line.split()[2] == "probe.RR")
    other = next(line for line in rows if line.split()[2] != "probe.RR" and line.split()[5] == top.split()[5])
    tied = good.replace(other, other.replace(other.split()[3], top.split()[3]), 1)
    path = tmp_path / "tied.txt"
    for named in ("probe.RR", other.split()[2]):
        path.write_text(tied.replace("worst tt probe.RR", f"worst tt {named}", 1))
        assert rating.read_report(path)["corners"]["tt"]["worst"] == named

def test_garbled_report_fails(tmp_path):
    good = (CASES / "rating_report.txt").read_text()
    assert rating.read_report(CASES / "rating_report.txt")["corners"]["tt"]["worst"] == "probe.RR"
    garbled = {
        "header": good.replace("# Generated", "# Written", 1),
        "number": good.replace("1.0000", "1.O000", 1),
        "verdict": good.replace("within", "OVER", 1),
        "worst device": good.replace("worst tt probe.RR", "worst tt probe.M1", 1),
        "end row": good.replace("\nend\n", "\n"),
        "device count": good.replace(good.splitlines()[-3] + "\n", ""),
        "row name": good.replace("\nend\n", "\ndevise tt probe.M1 1.0 d-g 5.5 within cited\nend\n"),
    }
    assert all(text != good for text in garbled.values())
    reportcheck.refuses(rating.read_report, tmp_path, garbled, "rating")


def pending_rows(kit, kind):
    text = (ROOT / "signoff" / "pending").read_text()
    return [line for line in text.splitlines() if line.split()[:1] == [f"{kind}:{kit}:rating"]]


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=lambda kit: kit.tag)
def test_committed_report(kit):
    path = ROOT / "reports" / f"rating_{kit.tag}.txt"
    report = rating.read_report(path)
    limits = spec.load(ROOT / "signoff" / f"rectifier_{kit.tag}.limits.toml")
    assert report["kit"] == kit.tag
    assert sorted(report["corners"]) == sorted(limits.corners), f"{path} lacks a corner"

    # Each device over its rating must be named in a miss row
    misses = " ".join(pending_rows(kit.tag, "miss"))
    for corner, name in rating.over(report["corners"]):
        device = report["corners"][corner]["devices"][name]
        print(f"report: {name} at {corner}, {device['largest_v']} V of {device['rating_v']} V")
        named = re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", misses)
        assert named, f"{name} is over its rating at {corner} and no miss:{kit.tag}:rating names it"
    for corner, record in report["corners"].items():
        device = record["devices"][record["worst"]]
        print(f"report: {kit.tag} {corner}: worst {record['worst']} {device['largest_v']} V of {device['rating_v']} V")
