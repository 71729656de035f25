* rating probe: a hand-made cell of resistors whose terminal voltages are known
* The test puts one figure for each pair of the probe's description in place of the line
* "* device pairs". MID sits at 3/4 of IN and OUT at 1/2.

.subckt probe A B GND
R1 A MID 1k
R2 MID B 1k
.ends probe

VIN IN GND SIN(0 1 8)
XP IN OUT GND probe
ROUT OUT GND 2k

.control
tran 100u 125m 0 100u
let run_end_s = vecmax(time)
print run_end_s
* device pairs
.endc
.end
