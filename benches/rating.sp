* rating: the whole block charged from 0 V at the kit's largest input, every device's terminal voltages
* The runner puts before this the models, the cells and the parameters peak (the kit's largest
* EMF peak), cycles (8 Hz cycles from 0 V) and tmax (the largest step), and puts in place of the line "* device pairs"
* one figure for each pair of terminals of every device of the cells below, the largest
* difference over the whole run. The block is copy a of the pause bench with no presets, and
* the capacitors are ideal bench parts. ngspice takes GND as its ground node.

VEMF EMF GND SIN(0 {peak} 8)
RCOIL EMF IN 98
CFP IN FLYP 2.2u
CFN IN FLYN 2.2u
CDD VDDQ GND 2.2u
CSS VSSQ GND 2.2u
COP VOUTP GND 47u
CON VOUTN GND 47u
XQ GND FLYP FLYN VDDQ VSSQ quadrupler
XC VDDQ VSSQ clamp
XK IN VOUTP VOUTN GP GN VDDQ VSSQ keepoff
XR VDDQ VSSQ VSSQ IBP IBN reference
X1 IN VOUTP GP VDDQ VSSQ VSSQ IBP comp1
XSP IN VOUTP GP VSSQ switch_p
X2 IN VOUTN GN VDDQ VSSQ VSSQ IBN comp2
XSN IN VOUTN GN VSSQ switch_n

.csparam stop = {cycles / 8}
.csparam tmax = {tmax}

* Use gear, because trap rings at comp1's GX while IN holds MNG and MNO3 off: GX swings from
* -1.7 V to 15 V on alternate steps of 200 us, a voltage that the rating would read as real.
* Loosen vntol from 1 uV to 100 uV: at ff_hot, with the rails a few mV above 0 V, comp2's tail
* wanders by a few uV, Newton misses 1 uV and the step falls to 10 ns, so 3 ms of the start take
* 7 CPU minutes. The figures are judged in volts.
.options method=gear vntol=1e-4

.control
* Every node starts at 0 V, as when the wearer first moves. Hold the step to 20 us (tmax, or the
* kit's bound where that is shorter), because the comparators' edges slip between longer steps:
* at 200 us comp2's MNS1 read 0.69 V low at ss_cold on SKY130, and at 20 us every device reads
* within 0.14 V of a run at 5 us.
tran 1m $&stop 0 $&tmax uic
rusage trantime

* The end of the run, which the runner holds to the stop time
let run_end_s = vecmax(time)
print run_end_s

* How far the block charged
let final_voutp_v = v(voutp)[length(time) - 1]
print final_voutp_v
let final_voutn_v = v(voutn)[length(time) - 1]
print final_voutn_v
let final_vddq_v = v(vddq)[length(time) - 1]
print final_vddq_v
let final_vssq_v = v(vssq)[length(time) - 1]
print final_vssq_v

* device pairs
.endc
.end
