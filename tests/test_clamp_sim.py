# The clamp bench's span at the largest input against a second simulation without the clamp
import json
from pathlib import Path

import pytest

from walkchargesizer import cellbench, kits, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sky130"

DECK = """* the quadrupler alone behind the coil at the largest input, from 0 V, with no load
VEMF EMF GND SIN(0 {largest} 8)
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


def test_clamp_idles_below_the_rating_at_the_largest_input(tmp_path):
    # second simulation: without the clamp the pumps reach the same span at tt, so the clamp
    # bench's span is the pumps' own and the clamp draws next to nothing there
    kit = kits.kit("sky130")
    limits = spec.load(ROOT / "signoff" / "rectifier_sky130.limits.toml")
    corner = limits.corners["tt"]
    bench = json.loads((BUILD / "benches.json").read_text())["clamp"]["tt"]
    largest = json.loads((BUILD / "sizes.json").read_text())["ratings"]["largest_input_v"]
    deck = "\n".join(["* quadrupler alone", *kit.corner_models(corner), f".temp {corner['temp']}",
                      f".include {(BUILD / 'netlists' / 'quadrupler.spice').resolve()}",
                      DECK.format(largest=largest, stop=cellbench.CLAMP_CYCLES / 8)])
    text, _ = ngspice.run(deck, tmp_path, kit.spiceinit())
    alone = ngspice.figures(text)["alone_v"]
    print(f"span at {largest:g} V, tt: {bench['span_v']:.4f} V with the clamp, {alone:.4f} V without")
    assert bench["span_v"] == pytest.approx(alone, abs=0.02)
