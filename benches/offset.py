#!/usr/bin/env python3
# Offset bench of comp1 on the pumps bench's rails
import json
import os
import subprocess
import sys
from pathlib import Path

SIZES = Path("build/sky130/sizes.json")
# signoff hands the bench the netlist of its cell, comp1. comp2 has no layout yet, so its
# schematic netlist, the one that signoff holds it to, comes straight from the build.
COMP2 = Path("build/sky130/netlists/comp2.spice")
DECK = """* offset: trip points of comp1 and comp2 at their working common modes, on the rails of the pumps bench
.include {header}
.include {netlist}
.include {comp2}
VDD VDDC 0 {vddq}
VSS VSSC 0 {vssq}
VSQ VSSQ VSSC 0
VOUT VOUTP 0 {vdd}
VDIFF IN VOUTP 0
IBIAS VDDC IBIAS {bias1}n
X1 IN VOUTP GP VDDC VSSC VSSQ IBIAS comp1
VOUTN VOUTN 0 {vneg}
VDIFF2 IN2 VOUTN 0
IBIAS2 VDDC IBIAS2 {bias2}n
X2 IN2 VOUTN GN VDDC VSSC VSSQ IBIAS2 comp2

.control
dc VDIFF -0.04 0.04 0.0001
meas dc trip when v(gp)=0 fall=1
let comp1_mv = trip * 1000
print comp1_mv
dc VDIFF2 -0.04 0.04 0.0001
meas dc trip2 when v(gn)=0 fall=1
let comp2_mv = trip2 * 1000
print comp2_mv
.endc
.end
"""


def main():
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    # Take the mean rails that the pumps bench gave at this corner and peak, and the bias current
    # that the reference gives each comparator there
    try:
        sizes = json.loads(SIZES.read_text())
        rail = sizes["rails"][corner][f"{vdd:g}"]["simulated"]
        bias = {name: sizes[name]["bias"]["ibias_na_by_corner"][corner] for name in ("comp1", "comp2")}
    except (FileNotFoundError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"offset: no simulated rails or bias for {corner} at {vdd:g} V in {SIZES} ({error!r}); run make pumps")
    print(f"offset: {corner}, VDDC {rail['vddq_v']:.4f} V and VSSC {rail['vssq_v']:.4f} V from the pumps bench", flush=True)

    folder = Path(os.environ["SIGNOFF_DIR"])
    if not COMP2.is_file():
        sys.exit(f"offset: no comp2 netlist at {COMP2}; run make netlists")
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], comp2=COMP2.resolve(),
                       vddq=rail["vddq_v"], vssq=rail["vssq_v"], vdd=vdd, vneg=-vdd, bias1=bias["comp1"],
                       bias2=bias["comp2"])
    (folder / "offset.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    print(done.stdout)
    if done.returncode != 0:
        sys.exit(f"offset: ngspice exited with {done.returncode}")


if __name__ == "__main__":
    main()
