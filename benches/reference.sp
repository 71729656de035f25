* reference: the bias currents at the pumps' rails, and a start from every node at 0 V
* The runner puts before this the models, the cells, the subcircuit biasload (D S, a long thick
* NMOS diode of the kit), and the parameters vddc and vssc (the pumps bench's mean rails at this
* corner), peak (the specification's EMF peak) and cycles.
* Copy a holds the rails at vddc and vssc and reads each output's current through a 0 V source
* into a diode-connected load like the comparators' bias input. Copy b starts the pumps behind
* the coil and the reference from 0 V, so that its rails ramp as the pumps bench's do, and reads
* the same currents after the given cycles. The capacitors are ideal bench parts.

VDDA VDDA GND {vddc}
VSSA VSSA GND {vssc}
XRA VDDA VSSA VSSA OPA ONA reference
VOPA OPA LPA 0
VONA ONA LNA 0
XLPA LPA VSSA biasload
XLNA LNA VSSA biasload

VEMFB EMFB GND SIN(0 {peak} 8)
RCOILB EMFB INB 98
CFPB INB FLYPB 2.2u
CFNB INB FLYNB 2.2u
CDDB VDDQB GND 2.2u
CSSB VSSQB GND 2.2u
XQB GND FLYPB FLYNB VDDQB VSSQB quadrupler
XRB VDDQB VSSQB VSSQB OPB ONB reference
VOPB OPB LPB 0
VONB ONB LNB 0
XLPB LPB VSSQB biasload
XLNB LNB VSSQB biasload

.csparam stop = {cycles / 8}
.csparam last = {(cycles - 1) / 8}

.control
op
let current_na = i(vopa) * 1e9
let mismatch_pct = 100 * (i(vopa) - i(vona)) / i(vopa)
let supply_na = -i(vdda) * 1e9
print current_na mismatch_pct supply_na
tran 20u $&stop 0 200u uic
let run_end_s = vecmax(time)
print run_end_s
meas tran start_p avg i(vopb) from=$&last to=$&stop
meas tran start_rail_p avg v(vddqb) from=$&last to=$&stop
meas tran start_rail_n avg v(vssqb) from=$&last to=$&stop
let start_na = start_p * 1e9
let start_span_v = start_rail_p - start_rail_n
print start_na start_span_v
.endc
.end
