# Active diode transient: measurements and runner
import math
import subprocess
import sys

import numpy as np
import pytest

from walkchargesizer import kits, ngspice, transient
from walkchargesizer.errors import ToolError

PERIOD = 1 / transient.FREQUENCY
OMEGA = 2 * math.pi * transient.FREQUENCY


def test_charges_of_an_uneven_sine():
    # hand: a half-sine of amplitude A carries 2 A / omega
    forward_amplitude, reverse_amplitude = 30e-6, 0.5e-6
    time = np.linspace(0, PERIOD, 4001)
    wave = np.sin(OMEGA * time)
    current = np.where(wave > 0, forward_amplitude * wave, reverse_amplitude * wave)

    forward, reverse = transient.charges(time, current)
    print(f"forward {forward * 1e9:.4f} nC, reverse {reverse * 1e9:.4f} nC")
    assert forward == pytest.approx(2 * forward_amplitude / OMEGA, rel=1e-4)
    assert reverse == pytest.approx(2 * reverse_amplitude / OMEGA, rel=1e-4)


def test_charges_split_at_the_crossing():
    # hand: from +1 A to -3 A in 1 s crosses at 0.25 s, so 0.125 C forward and 1.125 C reverse
    forward, reverse = transient.charges(np.array([0.0, 1.0]), np.array([1.0, -3.0]))
    assert forward == pytest.approx(0.125)
    assert reverse == pytest.approx(1.125)


def test_settled_ramp_with_ripple():
    # hand: a 1 mV ramp from 0.69 V averages 0.6905 V, and a whole cycle of ripple adds nothing
    time = np.linspace(0, PERIOD, 2001)
    voltage = 0.69 + 1e-3 * time / PERIOD + 2e-3 * np.sin(OMEGA * time)
    mean, change = transient.settled(time, voltage)
    assert mean == pytest.approx(0.6905, abs=1e-7)
    assert change == pytest.approx(1e-3, abs=1e-9)


def test_window_interpolates_its_start():
    time, values = transient.window(np.array([0.0, 1.0, 2.0]), np.array([0.0, 10.0, 30.0]), 0.5)
    assert list(time) == [0.5, 1.0, 2.0]
    assert list(values) == [5.0, 10.0, 30.0]


def synthetic_waves(gp_low):
    time = np.linspace(0, 2 * PERIOD, 8001)
    wave = np.sin(OMEGA * time)
    return {
        "time": time,
        "v(voutp)": 0.69 + 1e-3 * time / PERIOD,
        "i(vsw)": np.where(wave > 0, 30e-6 * wave, 0.5e-6 * wave),
        "v(gp)": np.where(gp_low & (wave > 0.99), -1.2, 1.2),
    }


def test_measure_reads_the_last_cycle():
    results = transient.measure(synthetic_waves(True), PERIOD)
    print(results)
    assert results["voutp_mean_v"] == pytest.approx(0.6915, abs=1e-7)
    assert results["voutp_change_mv"] == pytest.approx(1.0, abs=1e-6)
    assert results["forward_nc"] == pytest.approx(2 * 30e-6 / OMEGA * 1e9, rel=1e-4)
    assert results["reverse_pct"] == pytest.approx(100 * 0.5 / 30, rel=1e-3)


def test_measure_refuses_a_switch_that_stayed_off():
    with pytest.raises(ToolError, match="stayed off"):
        transient.measure(synthetic_waves(False), PERIOD)


GOOD = " time v(voutp) i(vsw) v(in) v(gp)\n 0.0 0.69 0.0 0.0 1.2\n 1e-5 0.69 1e-9 0.01 1.2\n"


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "is empty"),
    (" time v(voutp) i(vsw) v(in) v(gp)\n", "no data rows"),
    (GOOD + " 2e-5 0.69 abc 0.02 1.2\n", "cannot read"),
    (GOOD + " 2e-5 0.69 1e-9\n", "cannot read"),
    (GOOD + " 1e-5 0.69 1e-9 0.02 1.2\n", "does not increase"),
    (GOOD + " 2e-5 nan 1e-9 0.02 1.2\n", "finite numbers"),
])
def test_bad_wrdata_file_raises(tmp_path, text, message):
    path = tmp_path / transient.WAVES
    if text is not None:
        path.write_text(text)
    with pytest.raises(ToolError, match=message):
        transient.read_waves(path)


def test_good_wrdata_file_reads(tmp_path):
    path = tmp_path / transient.WAVES
    path.write_text(GOOD)
    waves = transient.read_waves(path)
    assert list(waves) == ["time", "v(voutp)", "i(vsw)", "v(in)", "v(gp)"]
    assert waves["i(vsw)"][1] == 1e-9


def test_figures_refuse_a_non_number():
    assert ngspice.figures("drain_na = 7.95e+01\nTotal elapsed time (seconds) = 5.2\n") == {"drain_na": 79.5}
    with pytest.raises(ToolError, match="not a finite number"):
        ngspice.figures("drain_na = nan\n")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        transient.simulate(transient.BENCH, tmp_path / "run", transient.corners(kits.SKY130)["tt"], {}, kits.SKY130)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(ToolError, match="no netlist"):
        transient.simulate(transient.BENCH, tmp_path / "run", transient.corners(kits.SKY130)["tt"], {}, kits.SKY130, netlists=tmp_path)


def test_ngspice_error_line_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad vector\nV1 A 0 1\nR1 A 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(ToolError, match="not available"):
        transient.simulate(deck, tmp_path / "run", transient.corners(kits.SKY130)["tt"], {}, kits.SKY130)


def test_unknown_corner_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "walkchargesizer.transient", "--corner", "nowhere", "--out",
                           str(tmp_path)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "no corner nowhere" in done.stderr
    assert "=" not in done.stdout


def test_bench_settles_near_the_peak_at_tt(tmp_path):
    results = transient.run(kits.SKY130, "tt", 2, tmp_path)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    assert abs(results["voutp_mean_v"] - 0.7) < 0.1
    assert math.isfinite(results["reverse_pct"]) and results["reverse_pct"] >= 0
    assert results["cpu_per_cycle_s"] > 0
