* pause: the block at rest with its outputs stored, then the EMF restarted at the same peak
* Two copies: a at peak_a (the specification's peak) and b at peak_b (the kit's largest
* input). The runner puts before this the models, the cells, the parameters peak_a, peak_b,
* rest (seconds at rest), cycles (8 Hz cycles after the restart) and tmax (the largest step: 200 us
* resolves the restart's conduction windows, or the kit's bound where that is shorter), and the .ic lines that preset
* the outputs 20 mV short of each peak and the pump rails and flying nodes to the keep-off's
* predicted pause values. The capacitors are ideal bench parts, and every current out of an
* output runs through a 0 V source. ngspice takes GND as its ground node.

VEMFA EMFA GND SIN(0 {peak_a} 8 {rest})
RCOILA EMFA INA 98
CFPA INA FLYPA 2.2u
CFNA INA FLYNA 2.2u
CDDA VDDQA GND 2.2u
CSSA VSSQA GND 2.2u
COPA CPA GND 47u
VOPA CPA VOUTPA 0
CONA CNA GND 47u
VONA VOUTNA CNA 0
XQA GND FLYPA FLYNA VDDQA VSSQA quadrupler
XCA VDDQA VSSQA clamp
XKA INA VOUTPA VOUTNA GPA GNA VDDQA VSSQA keepoff
XRA VDDQA VSSQA VSSQA IBPA IBNA reference
X1A INA VOUTPA GPA VDDQA VSSQA VSSQA IBPA comp1
XSPA INA VOUTPA GPA VSSQA switch_p
X2A INA VOUTNA GNA VDDQA VSSQA VSSQA IBNA comp2
XSNA INA VOUTNA GNA VSSQA switch_n

VEMFB EMFB GND SIN(0 {peak_b} 8 {rest})
RCOILB EMFB INB 98
CFPB INB FLYPB 2.2u
CFNB INB FLYNB 2.2u
CDDB VDDQB GND 2.2u
CSSB VSSQB GND 2.2u
COPB CPB GND 47u
VOPB CPB VOUTPB 0
CONB CNB GND 47u
VONB VOUTNB CNB 0
XQB GND FLYPB FLYNB VDDQB VSSQB quadrupler
XCB VDDQB VSSQB clamp
XKB INB VOUTPB VOUTNB GPB GNB VDDQB VSSQB keepoff
XRB VDDQB VSSQB VSSQB IBPB IBNB reference
X1B INB VOUTPB GPB VDDQB VSSQB VSSQB IBPB comp1
XSPB INB VOUTPB GPB VSSQB switch_p
X2B INB VOUTNB GNB VDDQB VSSQB VSSQB IBNB comp2
XSNB INB VOUTNB GNB VSSQB switch_n

.csparam half = {rest / 2}
.csparam rest = {rest}
.csparam stop = {rest + cycles / 8}

.csparam tmax = {tmax}

.control
* Keep only what the figures read, since a run of millions of steps fills the memory otherwise
save i(vopa) i(vona) i(vopb) i(vonb) v(voutpa) v(voutna) v(voutpb) v(voutnb) v(vddqa) v(vssqa) v(vddqb) v(vssqb)
tran 1m $&stop 0 $&tmax uic
let run_end_s = vecmax(time)
print run_end_s
* Drain: the current that moves each output toward 0 V, over the late half of the rest
meas tran drain_pa avg i(vopa) from=$&half to=$&rest
meas tran drain_na_a avg i(vona) from=$&half to=$&rest
meas tran drain_pb avg i(vopb) from=$&half to=$&rest
meas tran drain_nb avg i(vonb) from=$&half to=$&rest
let spana = v(voutpa) - v(voutna)
let spanb = v(voutpb) - v(voutnb)
meas tran span_rest_a find spana at=$&rest
meas tran span_stop_a find spana at=$&stop
meas tran span_rest_b find spanb at=$&rest
meas tran span_stop_b find spanb at=$&stop
meas tran vddq_rest_a find v(vddqa) at=$&rest
meas tran vssq_rest_a find v(vssqa) at=$&rest
meas tran vddq_rest_b find v(vddqb) at=$&rest
meas tran vssq_rest_b find v(vssqb) at=$&rest
let drain_positive_a = drain_pa * 1e9
let drain_negative_a = drain_na_a * 1e9
let drain_positive_b = drain_pb * 1e9
let drain_negative_b = drain_nb * 1e9
let restart_a = (span_stop_a - span_rest_a) * 1000
let restart_b = (span_stop_b - span_rest_b) * 1000
print drain_positive_a drain_negative_a drain_positive_b drain_negative_b
print restart_a restart_b
print vddq_rest_a vssq_rest_a vddq_rest_b vssq_rest_b
* The rows' figures: the worse output of each copy, and each copy's restart
let drain_na = drain_positive_a
if drain_negative_a > drain_na
  let drain_na = drain_negative_a
end
print drain_na
let drain_na = drain_positive_b
if drain_negative_b > drain_na
  let drain_na = drain_negative_b
end
print drain_na
let restart_mv = restart_a
print restart_mv
let restart_mv = restart_b
print restart_mv
.endc
.end
