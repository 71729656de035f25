* comp1 with IN below VOUTP while VDDC falls from the pumps bench's rail to 0 V
VDD VDDC 0 {vddc}
VSS VSSC 0 {vssc}
VSQ VSSQ VSSC 0
VOUT VOUTP 0 {vcm}
VDIFF IN VOUTP -0.04
IBIAS VDDC IBIAS {ibias*1e-9}
X1 IN VOUTP GP VDDC VSSC VSSQ IBIAS comp1

.csparam top = {vddc}
.csparam on = {von}

.control
dc VDD 0 $&top 0.01
* A point counts where the switch would conduct and comp1 holds GP below its own VDDC
let drive = v(in) - v(gp)
let pull = v(vddc) - v(gp)
let driven = (drive gt $&on) and (pull gt 0.05)
meas dc switch_vsg max drive
meas dc gp_pulled max pull
meas dc driven_anywhere max driven
print switch_vsg gp_pulled driven_anywhere
.endc
.end
