* comp2 with IN above VOUTN while VDDC falls from the pumps bench's rail to 0 V
VDD VDDC 0 {vddc}
VSS VSSC 0 {vssc}
VSQ VSSQ VSSC 0
VOUT VOUTN 0 {-vcm}
VDIFF IN VOUTN 0.04
VSENSE VOUTN NINP 0
IBIAS VDDC IBIAS {ibias*1e-9}
X1 IN NINP GN VDDC VSSC VSSQ IBIAS comp2

.csparam top = {vddc}
.csparam on = {von}

.control
op
let drawn_pa = i(vsense) * 1e12
print drawn_pa
dc VDD 0 $&top 0.01
* A point counts where the switch would conduct and comp2 holds GN above its own VSSC
let drive = v(gn) - v(in)
let pull = v(gn) - v(vssc)
let driven = (drive gt $&on) and (pull gt 0.05)
meas dc switch_vgs max drive
meas dc gn_pulled max pull
meas dc driven_anywhere max driven
print switch_vgs gn_pulled driven_anywhere
.endc
.end
