#!/usr/bin/env python3
# Offset bench of comp1 on the pumps bench's rails
import json
import os
import subprocess
import sys
from pathlib import Path

SIZES = Path("build/sky130/sizes.json")
DECK = """* offset: trip point of comp1 at its working common mode, on the rails of the pumps bench
.include {header}
.include {netlist}
VDD VDDC 0 {vddq}
VSS VSSC 0 {vssq}
VSQ VSSQ VSSC 0
VOUT VOUTP 0 {vdd}
VDIFF IN VOUTP 0
IBIAS VDDC IBIAS 10n
X1 IN VOUTP GP VDDC VSSC VSSQ IBIAS comp1

.control
dc VDIFF -0.04 0.04 0.0001
meas dc trip when v(gp)=0 fall=1
let comp1_mv = trip * 1000
print comp1_mv
.endc
.end
"""


def main():
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    # Take the mean rails that the pumps bench gave at this corner and peak
    try:
        rail = json.loads(SIZES.read_text())["rails"][corner][f"{vdd:g}"]["simulated"]
    except (FileNotFoundError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"offset: no simulated rails for {corner} at {vdd:g} V in {SIZES} ({error!r}); run make pumps")
    print(f"offset: {corner}, VDDC {rail['vddq_v']:.4f} V and VSSC {rail['vssq_v']:.4f} V from the pumps bench", flush=True)

    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       vddq=rail["vddq_v"], vssq=rail["vssq_v"], vdd=vdd)
    (folder / "offset.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    print(done.stdout)
    if done.returncode != 0:
        sys.exit(f"offset: ngspice exited with {done.returncode}")


if __name__ == "__main__":
    main()
