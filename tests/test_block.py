# Whole-block transients: the bench's figures, the report, and the committed reports
from pathlib import Path

import pytest

import reportcheck
from walkchargesizer import block, cellsupply, kits, ngspice, spec
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "block_standin"
REPORTS = {"sky130": ROOT / "reports" / "block_sky130.txt", "sg13g2": ROOT / "reports" / "block_sg13g2.txt"}

# Stand-in cells: rails held at 1.0 V and -0.83 V, the outputs 0.35 V and 0.23 V inside them, 10, 20
# and 40 Mohm across the supplies of the reference, comp1 and comp2, and 1 kohm from IN to VOUTN in
# place of switch_n
VDDQ, VSSQ = 1.0, -0.83
VOUTP, VOUTN = VDDQ - 0.35, VSSQ + 0.23
R_REFERENCE, R_SWITCH, R_COIL = 10e6, 1e3, 98.0
R_CELLS = {"reference": R_REFERENCE, "comp1": 20e6, "comp2": 40e6}
STANDIN_SIZES = {"rails": {"tt": {"0.7": {"simulated": {"vddq_v": VDDQ, "vssq_v": VSSQ},
                                          "predicted": {"drops_v": {"D1": 0.2, "D3": 0.2}}}}}}


def harvester_power_w(peak_v, vout_v, r_load_ohm):
    """Mean power at IN of a sine EMF behind the coil, into a resistor to a fixed voltage:
    i = (e - V) / (R + Rc), and P = <e i> - Rc <i^2>."""
    loop = r_load_ohm + R_COIL
    return peak_v ** 2 / (2 * loop) - R_COIL * (peak_v ** 2 / 2 + vout_v ** 2) / loop ** 2


@pytest.fixture(scope="module")
def standin_figures(tmp_path_factory):
    ngspice.executable()
    kit = kits.kit("sky130")
    limits = spec.load(ROOT / "signoff" / "rectifier_sky130.limits.toml")
    run = block.RUNS[1]
    deck = block.render(kit, "tt", limits.corners["tt"], run, STANDIN_SIZES, STANDIN, "200u")
    folder = tmp_path_factory.mktemp("block")
    text, _ = ngspice.run(deck, folder, kit.spiceinit(), kit.environment())
    return {**block.read_run(text, run, folder / "run.log"), **cellsupply.read_cells(text, folder / "run.log")}


def test_standin_figures_against_hand_calculation(standin_figures):
    found = standin_figures
    span = VOUTP - VOUTN
    assert found["output_v"] == pytest.approx(span, abs=1e-4)
    assert found["deviation_mv"] == pytest.approx((2 * 0.7 - span) * 1000, abs=0.1)
    rail = VDDQ - VSSQ
    assert found["supply_na"] == pytest.approx(sum(rail / r for r in R_CELLS.values()) * 1e9, rel=1e-3)
    # Each cell's own source reads its own resistor, so a swapped or reversed source fails here
    for cell, resistance in R_CELLS.items():
        print(f"{cell}: {found[f'{cell}_na']:.2f} nA against {rail / resistance * 1e9:.2f} nA from Ohm's law")
        assert found[f"{cell}_na"] == pytest.approx(rail / resistance * 1e9, rel=1e-3)
    efficiency = 100 * span * block.LOAD_A / harvester_power_w(0.7, VOUTN, R_SWITCH)
    assert found["efficiency_pct"] == pytest.approx(efficiency, rel=0.01)
    assert abs(found["change_mv"]) < 0.1


def test_open_load_run_reports_no_efficiency():
    text = "run_end_s = 1.000000e+00\ndeviation_mv = 17.9\nchange_mv = 0.4\nsupply_na = 87.3\n" \
           "output_v = 1.382\nefficiency_pct = 0.0\n"
    assert block.read_run(text, block.RUNS[0])["efficiency_pct"] is None
    with pytest.raises(ToolError, match="efficiency_pct"):
        block.read_run(text.replace("efficiency_pct = 0.0\n", ""), block.RUNS[1])


def rows(stopped=()):
    found = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        for run in block.RUNS:
            finished = (corner, run.name) not in stopped
            figures = {"deviation_mv": 17.9, "change_mv": 0.4, "supply_na": 87.3, "output_v": 1.382,
                       "efficiency_pct": 90.9 if run.load_a else None}
            found.append(reportcheck.run_row(figures, finished, 12.0, 0.02, corner=corner, run=run))
    return found


def write(tmp_path, found):
    path = tmp_path / "block.txt"
    block.write_report(path, kits.kit("sky130"), "build/sky130/sizes.json", "0.0002", found, "2026-12-25")
    return path


def test_report_reads_back(tmp_path):
    kit, read = block.read_report(write(tmp_path, rows([("ff_hot", "loaded")])))
    assert kit == "sky130" and len(read) == 12
    assert read[("tt", "loaded")]["efficiency_pct"] == 90.9
    assert read[("tt", "open_load")]["efficiency_pct"] is None
    assert block.stopped_runs(read) == ["ff_hot loaded"]
    # 12 s of CPU over 8 and 24 cycles; a stopped run's time is not known
    assert read[("tt", "loaded")]["cpu_cycle_s"] == 1.5
    assert read[("tt", "start_400")]["cpu_cycle_s"] == 0.5
    assert read[("ff_hot", "loaded")]["cpu_cycle_s"] is None


def test_garbled_or_short_report_fails(tmp_path):
    text = write(tmp_path, rows()).read_text()
    broken = {
        "no end": text.replace("\nend\n", "\n"),
        "a run twice": text.replace("\nend\n", "\n" + text.splitlines()[-3] + "\nend\n"),
        "a garbled figure": text.replace(" 87.3 ", " 87.x ", 1),
        "a missing run": "\n".join(line for line in text.splitlines() if not line.startswith("ss_cold loaded")),
        "an unread line": text.replace("\nend\n", "\nsomething else\nend\n"),
        "a bad finished word": text.replace(" yes ", " maybe ", 1),
    }
    reportcheck.refuses(block.read_report, tmp_path, broken, "block")


def test_report_must_hold_every_run(tmp_path):
    kit, read = block.read_report(write(tmp_path, rows()[:-1]))
    with pytest.raises(ToolError, match="ff_hot start_550"):
        block.check_runs(read)
    block.check_runs(block.read_report(write(tmp_path, rows()))[1])


@pytest.mark.parametrize("tag", sorted(REPORTS))
def test_committed_report_has_every_run_finished(tag):
    # The last committed make block report of each kit: twelve runs, none stopped by ngspice
    kit, read = block.read_report(REPORTS[tag])
    assert kit == tag
    block.check_runs(read)
    stopped = block.stopped_runs(read)
    assert not stopped, f"ngspice stopped {', '.join(stopped)} in {REPORTS[tag]}"
    for key, row in read.items():
        assert row["deviation_mv"] is not None, key
