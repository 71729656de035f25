* comp1 operating point with the switch held off, on the pumps bench's rails
VDD VDDC 0 {vddc}
VSS VSSC 0 {vssc}
VSQ VSSQ VSSC 0
VOUT VOUTP 0 {vdd}
VDIFF IN VOUTP -0.02
VSENSE VOUTP PINP 0
IBIAS VDDC IBIAS {ibias*1e-9}
X1 IN PINP GP VDDC VSSC VSSQ IBIAS comp1

.control
op
let drawn_pa = i(vsense) * 1e12
let supply_na = -i(vdd) * 1e9
let gp_v = v(gp)
let fold_margin_v = v(vddc) - v(x1.f1)
print drawn_pa supply_na gp_v fold_margin_v
dc VDIFF 0.04 -0.04 -0.0002
meas dc trip when v(gp)=0 rise=1
let trip_mv = trip * 1000
print trip_mv
.endc
.end
