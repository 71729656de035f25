* clamp: its current and the keep-off pair's at the rails that the pumps give at the
* specification's peak, and the span that the clamp holds at the kit's largest input
* The runner puts before this the models, the cells, and the parameters vddq and vssq (the pumps
* bench's mean rails at this corner), output (the stored output, 20 mV short of the peak), largest
* (the kit's largest input, an EMF peak) and cycles. Copy a reads the clamp, and each keep-off
* device, through 0 V sources; the keep-off cell's switch-gate pins sit on their outputs and IN
* on GND, so that its pull devices carry nothing. Copy b runs the quadrupler and the clamp
* behind the coil from 0 V with no other load, the worst case for the span. The capacitors are
* ideal bench parts.

VDDA VDDA GND {vddq}
VSSA VSSA GND {vssq}
VCLA VDDA CLP 0
XCA CLP VSSA clamp
VOPA VOPA GND {output}
VONA VONA GND {-output}
VKPA VDDA KPA 0
VKNA KNA VSSA 0
XKA GND VOPA VONA VOPA VONA KPA KNA keepoff

VEMFB EMFB GND SIN(0 {largest} 8)
RCOILB EMFB INB 98
CFPB INB FLYPB 2.2u
CFNB INB FLYNB 2.2u
CDDB VDDQB GND 2.2u
CSSB VSSQB GND 2.2u
XQB GND FLYPB FLYNB VDDQB VSSQB quadrupler
XCB VDDQB VSSQB clamp

.csparam stop = {cycles / 8}
.csparam last = {(cycles - 1) / 8}

.control
op
let current_na = i(vcla) * 1e9
* Positive: from VOUTP into VDDQ; negative: from VSSQ into VOUTN. Either may be negative.
let keepoff_positive_na = -i(vkpa) * 1e9
let keepoff_negative_na = -i(vkna) * 1e9
print current_na keepoff_positive_na keepoff_negative_na
tran 20u $&stop 0 200u uic
let run_end_s = vecmax(time)
print run_end_s
let spanb = v(vddqb) - v(vssqb)
meas tran span_largest max spanb from=0 to=$&stop
meas tran span_mean avg spanb from=$&last to=$&stop
let span_v = span_largest
let span_mean_v = span_mean
print span_v span_mean_v
.endc
.end
