# Hysteresis of comp1 and comp2: the finger's size, the thresholds against ngspice, and the margin
# that keeps the active diode from chattering
import json
from pathlib import Path

import pytest

from walkchargesizer import kits, ngspice, sizing, transient

ROOT = Path(__file__).resolve().parent.parent
KITS = (kits.SKY130, kits.SG13G2)
# At the turn-on, the switch's drop is Ron / (Ron + 98 ohm) of the overdrive, 0.75 for the smallest
# on-resistance of the kits (286 ohm); the turn-off must lie below that share of the turn-on
DROP_SHARE = 0.75


def test_finger_is_the_share_of_the_load_diode():
    # 8 um of load at 10 um and a share of 0.2: a 1.6 um finger at 10 um
    assert sizing.hysteresis_finger({"w": 8.0, "l": 10.0}, 0.2, 20.0) == {"w": 1.6, "l": 10.0, "nf": 1}
    # a share of 0.107 would need 0.856 um, so the 1.2 um finger grows to 10 * 1.2 / 0.856 = 14.02,
    # up to the next half micron
    finger = sizing.hysteresis_finger({"w": 8.0, "l": 10.0}, 0.107, 20.0)
    assert finger == {"w": 1.2, "l": 14.5, "nf": 1}
    assert sizing.finger_share({"w": 8.0, "l": 10.0}, finger) == pytest.approx(1.2 / 14.5 / 0.8)
    with pytest.raises(Exception, match="longer than"):
        sizing.hysteresis_finger({"w": 8.0, "l": 10.0}, 0.05, 20.0)


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.tag)
def test_turn_off_lies_below_the_drop_at_turn_on(kit):
    # On a kit without the finger both thresholds are the one trip
    sizes = json.loads((ROOT / "build" / kit.tag / "sizes.json").read_text())
    for name in ("comp1", "comp2"):
        predictions = sizes[name]["predictions"]
        assert ("load_hysteresis" in sizes[name]["devices"]) == kit.hysteresis
        for corner, turn_on in predictions["turn_on_mv_by_corner"].items():
            turn_off = predictions["early_turnoff_mv_by_corner"][corner]
            if kit.hysteresis:
                assert abs(turn_off) < DROP_SHARE * abs(turn_on), (name, corner)
            else:
                assert turn_off == turn_on, (name, corner)


DECK = """* comp1 and comp2 swept both ways at tt
{models}
.temp 27
.include {netlists}/comp1.spice
.include {netlists}/comp2.spice
VDD VDDC 0 {vddq}
VSS VSSC 0 {vssq}
VSQ VSSQ VSSC 0
VOP VOUTP 0 0.7
VD1 IN1 VOUTP 0
X1 IN1 VOUTP GP VDDC VSSC VSSQ IB1 comp1
IB1 VDDC IB1 {bias1}n
VON VOUTN 0 -0.7
VD2 IN2 VOUTN 0
X2 IN2 VOUTN GN VDDC VSSC VSSQ IB2 comp2
IB2 VDDC IB2 {bias2}n
.control
dc VD1 -0.02 0.02 0.0001
meas dc comp1_on when v(gp)=0 fall=1
dc VD1 0.02 -0.02 -0.0001
meas dc comp1_off when v(gp)=0 rise=1
dc VD2 0.02 -0.02 -0.0001
meas dc comp2_on when v(gn)=0 rise=1
dc VD2 -0.02 0.02 0.0001
meas dc comp2_off when v(gn)=0 fall=1
.endc
.end
"""


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.tag)
def test_thresholds_against_ngspice(kit, tmp_path):
    # A second simulation of each predicted threshold at tt, both directions of the sweep
    ngspice.executable()
    sizes = json.loads((ROOT / "build" / kit.tag / "sizes.json").read_text())
    rail = sizes["rails"]["tt"]["0.7"]["simulated"]
    deck = DECK.format(models="\n".join(kit.mosfet_models(transient.corners(kit)["tt"]["process"])),
                       netlists=(ROOT / "build" / kit.tag / "netlists").resolve(), vddq=rail["vddq_v"],
                       vssq=rail["vssq_v"], bias1=sizes["comp1"]["bias"]["ibias_na_by_corner"]["tt"],
                       bias2=sizes["comp2"]["bias"]["ibias_na_by_corner"]["tt"])
    text, _ = ngspice.run(deck, tmp_path, kit.spiceinit(), kit.environment())
    found = {name: float(value) * 1000 for name, value in
             (line.split()[:3:2] for line in text.splitlines() if line.startswith("comp"))}
    for name in ("comp1", "comp2"):
        predictions = sizes[name]["predictions"]
        on, off = found[f"{name}_on"], found[f"{name}_off"]
        print(f"{kit.tag} {name}: on {on:.2f} mV (predicted {predictions['turn_on_mv']}), "
              f"off {off:.2f} mV (predicted {predictions['early_turnoff_mv']})")
        assert on == pytest.approx(predictions["turn_on_mv"], rel=0.3)
        assert off == pytest.approx(predictions["early_turnoff_mv"], rel=0.3)
        if kit.hysteresis:
            assert abs(off) < abs(on)
        else:
            assert off == pytest.approx(on, abs=0.5)
