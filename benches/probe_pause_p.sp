* probe_pause_p: switch_p leakage from a held VOUTP while motion pauses
* The EMF rests at 0 V, so IN sits at 0 V through the coil. The comparator rails have
* decayed to plus and minus rail (0 for a full collapse) and the bias current is off.
* The runner sets hold, the voltage that VOUTP keeps.

VDD VDDC 0 {rail}
VSS VSSC 0 {-rail}
VSQ VSSQ VSSC 0
IBIAS VDDC IBIAS 0
VEMF EMF 0 0
RCOIL EMF IN 98
X1 IN VOUTP GP VDDC VSSC VSSQ IBIAS comp1
X2 IN SW GP VSSQ switch_p
VSW VOUTP SW 0
VOUT VOUTP 0 {hold}

.control
op
let drain_na = i(vsw) * 1e9
let held_na = -i(vout) * 1e9
let in_mv = v(in) * 1e3
let gp_mv = v(gp) * 1e3
print drain_na held_na in_mv gp_mv
.endc
.end
