#!/usr/bin/env python3
# Offset bench of comp1 and comp2 on the pumps bench's rails
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from walkchargesizer import kits  # noqa: E402  (standard library only)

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
* Each comparator swept from its switch closed to its switch open, the edge of its early turn-off
dc VDIFF 0.04 -0.04 -0.0001
meas dc trip when v(gp)=0 rise=1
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
    try:
        kit = kits.bench_kit(sys.argv[1:], "offset")
    except kits.ToolError as error:
        sys.exit(str(error))
    sizes_path = Path(f"build/{kit.tag}/sizes.json")
    # signoff hands the bench the netlist of its cell, comp1; comp2's netlist, the schematic that
    # signoff holds it to until its layout exists, comes straight from the build
    comp2 = Path(f"build/{kit.tag}/netlists/comp2.spice")
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])

    # Take the mean rails that the pumps bench gave at this corner and peak, and the bias current
    # that each comparator takes there
    try:
        sizes = json.loads(sizes_path.read_text())
        rail = sizes["rails"][corner][f"{vdd:g}"]["simulated"]
        bias = {name: sizes[name]["bias"]["ibias_na_by_corner"][corner] for name in ("comp1", "comp2")}
    except (FileNotFoundError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"offset: no simulated rails or bias for {corner} at {vdd:g} V in {sizes_path} ({error!r}); "
                 f"run make pumps KIT={kit.tag}")
    print(f"offset: {kit.tag} {corner}, VDDC {rail['vddq_v']:.4f} V and VSSC {rail['vssq_v']:.4f} V from the pumps bench",
          flush=True)
    if not comp2.is_file():
        sys.exit(f"offset: no comp2 netlist at {comp2}; run make netlists KIT={kit.tag}")

    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], comp2=comp2.resolve(),
                       vddq=rail["vddq_v"], vssq=rail["vssq_v"], vdd=vdd, vneg=-vdd, bias1=bias["comp1"],
                       bias2=bias["comp2"])
    (folder / "offset.sp").write_text(deck)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, **kit.environment()))
    print(done.stdout)
    if done.returncode != 0:
        sys.exit(f"offset: ngspice exited with {done.returncode}")


if __name__ == "__main__":
    main()
