# Paused motion: switch_p must block a held VOUTP even with comp1's rails collapsed
import pytest

from walkchargesizer import kits, ngspice, transient

PROBE = transient.ROOT / "benches" / "probe_pause_p.sp"
LIMIT_NA = 10.0


# Run with both comparator rails collapsed to 0 V and no bias, the worst case of a long pause:
# comp1's driver lifts GP to VOUTP from its own well, and IN at rest gates off its pull-down
@pytest.mark.parametrize("hold", [0.7, 1.58])
def test_switch_blocks_a_held_output(tmp_path, hold):
    text, _ = transient.simulate(PROBE, tmp_path / "run", transient.corners(kits.SKY130)["tt"], {"hold": hold, "rail": 0},
                                 kits.SKY130)
    found = ngspice.figures(text)
    print(f"VOUTP {hold} V: {found['drain_na']:.4g} nA through switch_p, {found['held_na']:.4g} nA from VOUTP "
          f"in all, IN {found['in_mv']:.4g} mV, GP {found['gp_mv']:.3g} mV")
    assert found["drain_na"] < LIMIT_NA
    assert found["held_na"] < LIMIT_NA
