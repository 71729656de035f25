* block: the whole block of cells behind the coil, for a fixed count of cycles
* The runner puts before this the models, the cells, and the parameters peak (EMF peak), iload
* (load between the outputs), cycles (8 Hz cycles), tmax (the kit's largest step), zero (1 for a
* start from every node at 0 V), and pre_voutp, pre_voutn, pre_vddq, pre_vssq, pre_flyp and pre_flyn.
* A preset start holds each of those six nodes on its value through a switch for the operating
* point, so that every node of the cells starts where that point puts it, and opens the switches
* within the first 2 us. The capacitors, switches, sources and the load are ideal bench parts. The
* comparators and the reference draw their supply from VDDQ through VSUP and then each through its
* own 0 V source, and every current into an output runs through a 0 V source. ngspice takes GND as
* its ground node.

VEMF EMF GND SIN(0 {peak} 8)
RCOIL EMF IN 98
CFP IN FLYP 2.2u
CFN IN FLYN 2.2u
CDD VDDQ GND 2.2u
CSS VSSQ GND 2.2u
COP CP GND 47u
VOP CP VOUTP 0
CON CN GND 47u
VON VOUTN CN 0
ILOAD VOUTP VOUTN {iload}
VSUP VDDQ VDDC 0
VSREF VDDC VDDR 0
VSCOMP1 VDDC VDD1 0
VSCOMP2 VDDC VDD2 0

VHOLD HOLD GND PWL(0 {1 - zero} 1u {1 - zero} 2u 0)
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
SVOUTP VOUTP PVOUTP HOLD GND hold
VVOUTP PVOUTP GND {pre_voutp}
SVOUTN VOUTN PVOUTN HOLD GND hold
VVOUTN PVOUTN GND {pre_voutn}
SVDDQ VDDQ PVDDQ HOLD GND hold
VVDDQ PVDDQ GND {pre_vddq}
SVSSQ VSSQ PVSSQ HOLD GND hold
VVSSQ PVSSQ GND {pre_vssq}
SFLYP FLYP PFLYP HOLD GND hold
VFLYP PFLYP GND {pre_flyp}
SFLYN FLYN PFLYN HOLD GND hold
VFLYN PFLYN GND {pre_flyn}
XQ GND FLYP FLYN VDDQ VSSQ quadrupler
XC VDDQ VSSQ clamp
XK IN VOUTP VOUTN GP GN VDDQ VSSQ keepoff
XR VDDR VSSQ VSSQ IBP IBN reference
X1 IN VOUTP GP VDD1 VSSQ VSSQ IBP comp1
XSP IN VOUTP GP VSSQ switch_p
X2 IN VOUTN GN VDD2 VSSQ VSSQ IBN comp2
XSN IN VOUTN GN VSSQ switch_n

.csparam stop = {cycles / 8}
.csparam last = {(cycles - 1) / 8}
.csparam tmax = {tmax}
.csparam peak = {peak}
.csparam iload = {iload}
.csparam zero = {zero}

.control
* Keep only what the figures read, since a run of millions of steps fills the memory otherwise
save v(voutp) v(voutn) v(in) v(emf) v(vddq) v(vssq) v(flyp) v(flyn) i(vsup) i(vsref) i(vscomp1) i(vscomp2)
if $&zero > 0.5
  tran 1m $&stop 0 $&tmax uic
else
  tran 1m $&stop 0 $&tmax
end
let run_end_s = vecmax(time)
print run_end_s
let span = v(voutp) - v(voutn)
meas tran span_last avg span from=$&last to=$&stop
meas tran span_start find span at=$&last
meas tran span_end find span at=$&stop
meas tran supply avg i(vsup) from=$&last to=$&stop
meas tran drawn_reference avg i(vsref) from=$&last to=$&stop
meas tran drawn_comp1 avg i(vscomp1) from=$&last to=$&stop
meas tran drawn_comp2 avg i(vscomp2) from=$&last to=$&stop
* Energies over the last cycle: what the harvester delivers at IN after its 98 ohm, what the load
* takes, and what the bench capacitors gain (outputs, pump rails and flying capacitors)
let pin = v(in) * (v(emf) - v(in)) / 98
meas tran ein integ pin from=$&last to=$&stop
let pload = span * $&iload
meas tran eload integ pload from=$&last to=$&stop
let eout = 47e-6 / 2 * (v(voutp) * v(voutp) + v(voutn) * v(voutn))
let epump = 2.2e-6 / 2 * (v(vddq) * v(vddq) + v(vssq) * v(vssq))
let efly = 2.2e-6 / 2 * ((v(in) - v(flyp)) * (v(in) - v(flyp)) + (v(in) - v(flyn)) * (v(in) - v(flyn)))
let ecap = eout + epump + efly
meas tran ecap_start find ecap at=$&last
meas tran ecap_end find ecap at=$&stop
let deviation_mv = (2 * $&peak - span_last) * 1000
let change_mv = (span_end - span_start) * 1000
let supply_na = supply * 1e9
let output_v = span_last
let efficiency_pct = 100 * eload / (ein - (ecap_end - ecap_start))
let reference_na = drawn_reference * 1e9
let comp1_na = drawn_comp1 * 1e9
let comp2_na = drawn_comp2 * 1e9
print deviation_mv change_mv supply_na output_v efficiency_pct reference_na comp1_na comp2_na
.endc
.end
