* pumps: the quadrupler behind the coil at two peaks, loaded by the comparators' 200 nA
* Parameters: peak_a and peak_b (EMF peaks), cycles, and the start of each node (.ic).
* Each copy has its own coil, flying and storage capacitors and load; the capacitors
* are ideal bench parts. ngspice takes GND as its ground node.

VEMFA EMFA GND SIN(0 {peak_a} 8)
RCOILA EMFA INA 98
CFPA INA FLYPA 2.2u
CFNA INA FLYNA 2.2u
CDDA VDDQA GND 2.2u
CSSA VSSQA GND 2.2u
ILOADA VDDQA VSSQA 200n
XQA GND FLYPA FLYNA VDDQA VSSQA quadrupler

VEMFB EMFB GND SIN(0 {peak_b} 8)
RCOILB EMFB INB 98
CFPB INB FLYPB 2.2u
CFNB INB FLYNB 2.2u
CDDB VDDQB GND 2.2u
CSSB VSSQB GND 2.2u
ILOADB VDDQB VSSQB 200n
XQB GND FLYPB FLYNB VDDQB VSSQB quadrupler

.csparam stop = {cycles / 8}
.csparam last = {(cycles - 1) / 8}

.control
tran 20u $&stop 0 50u uic
let run_end_s = vecmax(time)
print run_end_s
meas tran vddq_a avg v(vddqa) from=$&last to=$&stop
meas tran vssq_a avg v(vssqa) from=$&last to=$&stop
meas tran vddq_top_a max v(vddqa) from=$&last to=$&stop
meas tran vssq_bottom_a min v(vssqa) from=$&last to=$&stop
meas tran vddq_ripple_a pp v(vddqa) from=$&last to=$&stop
meas tran vssq_ripple_a pp v(vssqa) from=$&last to=$&stop
meas tran vddq_start_a find v(vddqa) at=$&last
meas tran vssq_start_a find v(vssqa) at=$&last
meas tran vddq_a_end find v(vddqa) at=$&stop
meas tran vssq_a_end find v(vssqa) at=$&stop
meas tran vddq_b avg v(vddqb) from=$&last to=$&stop
meas tran vssq_b avg v(vssqb) from=$&last to=$&stop
meas tran vddq_top_b max v(vddqb) from=$&last to=$&stop
meas tran vssq_bottom_b min v(vssqb) from=$&last to=$&stop
meas tran vddq_ripple_b pp v(vddqb) from=$&last to=$&stop
meas tran vssq_ripple_b pp v(vssqb) from=$&last to=$&stop
meas tran vddq_start_b find v(vddqb) at=$&last
meas tran vssq_start_b find v(vssqb) at=$&last
meas tran vddq_b_end find v(vddqb) at=$&stop
meas tran vssq_b_end find v(vssqb) at=$&stop
let vddq_change_a = vddq_a_end - vddq_start_a
let vssq_change_a = vssq_a_end - vssq_start_a
let vddq_change_b = vddq_b_end - vddq_start_b
let vssq_change_b = vssq_b_end - vssq_start_b
print vddq_a vssq_a vddq_top_a vssq_bottom_a vddq_ripple_a vssq_ripple_a vddq_change_a vssq_change_a
print vddq_b vssq_b vddq_top_b vssq_bottom_b vddq_ripple_b vssq_ripple_b vddq_change_b vssq_change_b
.endc
.end
