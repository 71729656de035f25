* active_diode_p: comp1 driving switch_p from the coil into 47 uF
* The runner sets the supplies vddc and vssc to the pumps bench's mean rails at the corner,
* cycles, load (0 for open load), start, the pre-charge of VOUTP, a little below its final value
* so that a few cycles settle it, and tmax, the largest step (20 us, or the kit's bound).

VDD VDDC 0 {vddc}
VSS VSSC 0 {vssc}
VSQ VSSQ VSSC 0
IBIAS VDDC IBIAS 10n
VEMF EMF 0 sin(0 {vdd} 8)
RCOIL EMF IN 98
X1 IN VOUTP GP VDDC VSSC VSSQ IBIAS comp1
X2 IN SW GP VSSQ switch_p
VSW SW VOUTP 0
COUT VOUTP 0 47u
ILOAD VOUTP 0 {load}
.ic v(voutp)={start}

* Use gear, because trap leaves the switch current ringing by about 0.2 uA from one
* step to the next, and the negative half of that ringing would count as reverse charge.
.options method=gear
.csparam cycles={cycles}
.csparam tmax={tmax}

.control
let stop = cycles / 8
tran 20u $&stop 0 $&tmax
let run_end_s = vecmax(time)
print run_end_s
rusage trantime
* Write 15 digits, because the default repeats time stamps once steps fall below 10 ns past 1 s
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata active_diode_p.dat v(voutp) i(vsw) v(in) v(gp)
.endc
.end
