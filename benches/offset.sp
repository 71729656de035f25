* offset: trip point of comp1 at its working common mode
* Bench supplies at their 0.7 V-peak values: VDDC and VSSC at plus and minus twice
* the peak less one 0.1 V diode drop, VOUTP at the peak. IN is swept across VOUTP.

VDD VDDC 0 {2*(vdd-0.1)}
VSS VSSC 0 {-2*(vdd-0.1)}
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
