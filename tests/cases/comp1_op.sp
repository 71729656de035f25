* comp1 operating point with the switch held off
VDD VDDC 0 {2*(vdd-0.1)}
VSS VSSC 0 {-2*(vdd-0.1)}
VSQ VSSQ VSSC 0
VOUT VOUTP 0 {vdd}
VDIFF IN VOUTP -0.02
VSENSE VOUTP PINP 0
IBIAS VDDC IBIAS 10n
X1 IN PINP GP VDDC VSSC VSSQ IBIAS comp1

.control
op
let vgs_input = v(x1.vb) - v(pinp)
let drawn_na = i(vsense) * 1e9
let supply_na = -i(vdd) * 1e9
let gp_v = v(gp)
print vgs_input drawn_na supply_na gp_v
.endc
.end
