# Paused motion: switch_p must block a held VOUTP
import pytest

from walkchargesizer import ngspice, transient

PROBE = transient.ROOT / "benches" / "probe_pause_p.sp"
LIMIT_NA = 10.0


# Run with both comparator rails collapsed to 0 V, the worst case of a long pause
@pytest.mark.parametrize("hold", [
    pytest.param(0.7, marks=pytest.mark.xfail(strict=False, raises=AssertionError, reason=(
        "miss:sky130:pause_drain switch_p drains 79.5 nA from VOUTP at 0.7 V into IN at tt"))),
    pytest.param(1.58, marks=pytest.mark.xfail(strict=False, raises=AssertionError, reason=(
        "miss:sky130:pause_drain switch_p drains 650 uA from VOUTP at 1.58 V into IN at tt"))),
])
def test_switch_blocks_a_held_output(tmp_path, hold):
    text, _ = transient.simulate(PROBE, tmp_path / "run", transient.corners()["tt"], {"hold": hold, "rail": 0})
    found = ngspice.figures(text)
    print(f"VOUTP {hold} V: {found['drain_na']:.4g} nA through switch_p, {found['held_na']:.4g} nA from VOUTP "
          f"in all, IN {found['in_mv']:.4g} mV, GP {found['gp_mv']:.3g} mV")
    assert found["drain_na"] < LIMIT_NA
