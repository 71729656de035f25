# SG13G2 pause bench on the schematics, held out of signoff while ngspice stops it
import json
import re
from pathlib import Path

from walkchargesizer import cellbench, pausedeck
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
STOP = re.compile(r"Timestep too small[^\n]*")


def listed():
    text = (ROOT / "signoff" / "pending").read_text()
    return [line for line in text.splitlines() if line.split()[:1] == ["miss:sg13g2:pause"]]


def test_sg13g2_pause_bench():
    # The bench must meet both pause rows at every corner, or fail with its miss listed; a listed
    # miss under which the bench passes must be removed
    limits = ROOT / "signoff" / "rectifier_sg13g2.limits.toml"
    print("pause: SG13G2 pause bench at tt, ss_cold and ff_hot", flush=True)
    try:
        record = cellbench.run("ihp-sg13g2", BUILD, limits, ("pause",))
    except ToolError as error:
        stops = {}
        for log in sorted((BUILD / "sg13g2" / "benches").glob("pause_*/run.log")):
            found = STOP.search(log.read_text(errors="replace"))
            stops[log.parent.name] = found.group(0) if found else "no stop"
            print(f"pause: {log.parent.name}: {stops[log.parent.name]}")
        # Only the listed stop is a miss; any other failure of the bench fails
        assert len(stops) == 3 and any(value != "no stop" for value in stops.values()), f"the bench failed: {error}"
        assert listed(), f"the SG13G2 pause bench fails and no miss:sg13g2:pause row lists it: {error}"
        return
    sizes = json.loads((BUILD / "sg13g2" / "sizes.json").read_text())
    assert cellbench.pause_failures(record, pausedeck.levels(sizes)) == []
    assert not listed(), "the SG13G2 pause bench meets its rows, so miss:sg13g2:pause must go"
