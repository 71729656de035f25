# The clamp bench's span at the waist peak against a second simulation without the clamp
import json
from pathlib import Path

import pytest

from walkchargesizer import cellbench, kits, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sky130"

DECK = """* the quadrupler alone behind the coil at the waist peak, from 0 V, with no load
VEMF EMF GND SIN(0 {waist} 8)
RCOIL EMF IN 98
CFP IN FLYP 2.2u
CFN IN FLYN 2.2u
CDD VDDQ GND 2.2u
CSS VSSQ GND 2.2u
XQ GND FLYP FLYN VDDQ VSSQ quadrupler
.control
tran 20u {stop} 0 200u uic
let span = v(vddq) - v(vssq)
meas tran span_largest max span
let alone_v = span_largest
print alone_v
.endc
.end
"""


def test_clamp_idles_below_the_rating_at_the_waist_peak(tmp_path):
    # second simulation: without the clamp the pumps reach the same span at tt, so the clamp
    # bench's span is the pumps' own and the clamp draws next to nothing there
    kit = kits.kit("sky130")
    limits = spec.load(ROOT / "signoff" / "rectifier_sky130.limits.toml")
    corner = limits.corners["tt"]
    bench = json.loads((BUILD / "benches.json").read_text())["clamp"]["tt"]
    deck = "\n".join(["* quadrupler alone", *kit.corner_models(corner), f".temp {corner['temp']}",
                      f".include {(BUILD / 'netlists' / 'quadrupler.spice').resolve()}",
                      DECK.format(waist=cellbench.WAIST_PEAK_V, stop=cellbench.CLAMP_CYCLES / 8)])
    text, _ = ngspice.run(deck, tmp_path, kit.spiceinit())
    alone = ngspice.figures(text)["alone_v"]
    print(f"span at 1.58 V, tt: {bench['span_v']:.4f} V with the clamp, {alone:.4f} V without")
    assert bench["span_v"] == pytest.approx(alone, abs=0.02)
