* SG13G2 stop: comp2 with switch_n behind the sine and 98 ohm on fixed rails, at the bench's 200 us step
* The runner puts the ss_cold models before this line. The cells below are the netlists that make
* netlists wrote for SG13G2 on 2026-12-25 (commit f3dcab3), copied whole so that the deck keeps
* the stop of those netlists. The rails are the pumps bench's at 0.7 V and ss_cold, comp2 takes its
* ss_cold bias from a source, switch_p is held off and the flying capacitors float on 1 Gohm.
* ngspice 45 stops this deck with "Timestep too small" at about 0.098 s, as it stops the block
* bench at that step (design review entry 59). The same deck ends at a 1 us step.

.subckt comp2_pair F1 IN TAIL VDDC F2 VOUTN
XMP1 F1 IN TAIL VDDC sg13_hv_pmos w=10.0u l=1.5u ng=1
XMP2 F2 VOUTN TAIL VDDC sg13_hv_pmos w=10.0u l=1.5u ng=1
.ends comp2_pair

.subckt comp2 IN VOUTN GN VDDC VSSC VSSQ IBIAS
XMNB IBIAS IBIAS VSSC VSSQ sg13_hv_nmos w=10.0u l=10.0u ng=1
XMNP PB IBIAS VSSC VSSQ sg13_hv_nmos w=10.0u l=10.0u ng=1
XMNS1 F1 IBIAS VSSC VSSQ sg13_hv_nmos w=10.0u l=10.0u ng=1
XMNS2 F2 IBIAS VSSC VSSQ sg13_hv_nmos w=10.0u l=10.0u ng=1
XMPB PB PB VDDC VDDC sg13_hv_pmos w=10.0u l=10.0u ng=1
XMPT TAIL PB VDDC VDDC sg13_hv_pmos w=10.0u l=10.0u ng=1
XMPC VCG PB VDDC VDDC sg13_hv_pmos w=10.0u l=10.0u ng=1
Xcomp2_pair F1 IN TAIL VDDC F2 VOUTN comp2_pair
XMNCB VCG VCG VSSC VSSQ sg13_hv_nmos w=1.2u l=5.0u ng=1
XMNC1 D1 VCG F1 VSSQ sg13_hv_nmos w=40.0u l=1.0u ng=4
XMNC2 D2 VCG F2 VSSQ sg13_hv_nmos w=40.0u l=1.0u ng=4
XMPL1 D1 D1 VDDC VDDC sg13_hv_pmos w=8.0u l=10.0u ng=1
XMPL2 D2 D1 VDDC VDDC sg13_hv_pmos w=8.7u l=10.0u ng=1
XMPL3 DH D1 VDDC VDDC sg13_hv_pmos w=1.3u l=10.0u ng=1
XMPH D2 GN DH VDDC sg13_hv_pmos w=1.2u l=1.0u ng=1
XMPO1 W1 D2 VDDC VDDC sg13_hv_pmos w=1.2u l=3.0u ng=1
XMNO1 W1 IBIAS VSSC VSSQ sg13_hv_nmos w=10.0u l=10.0u ng=1
XMNO2 W2 W1 VSSC VSSQ sg13_hv_nmos w=1.2u l=2.0u ng=1
XMPO2 W2 PB VDDC VDDC sg13_hv_pmos w=5.0u l=10.0u ng=1
XMPO3 GN W2 GX VDDC sg13_hv_pmos w=1.2u l=10.0u ng=1
XMPG GX IN VDDC VDDC sg13_hv_pmos w=8.0u l=0.5u ng=1
XMNO3 GN W2 VOUTN VSSQ sg13_hv_nmos w=2.0u l=0.5u ng=1
.ends comp2

.subckt switch_n IN VOUTN GN VSSQ
XMSW VOUTN GN IN VSSQ sg13_hv_nmos w=10.0u l=0.5u ng=1
.ends switch_n

.subckt switch_p IN VOUTP GP VSSQ
XMSW VOUTP GP IN VOUTP sg13_hv_pmos w=40.0u l=0.5u ng=4
.ends switch_p

.subckt keepoff IN VOUTP VOUTN GP GN VDDQ VSSQ
XMKP VDDQ VDDQ VOUTP VDDQ sg13_lv_pmos w=20.0u l=5.0u ng=2
XMKN VSSQ VSSQ VOUTN VSSQ sg13_hv_nmos w=40.0u l=5.0u ng=4
XMPU GP IN VOUTP VOUTP sg13_hv_pmos w=4.0u l=0.5u ng=1
XMPD GN IN VOUTN VSSQ sg13_hv_nmos w=2.0u l=0.5u ng=1
.ends keepoff

.subckt clamp VDDQ VSSQ
XMC0 C1 C1 VDDQ VDDQ sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC1 C2 C2 C1 C1 sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC2 C3 C3 C2 C2 sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC3 C4 C4 C3 C3 sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC4 C5 C5 C4 C4 sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC5 C6 C6 C5 C5 sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC6 C7 C7 C6 C6 sg13_hv_pmos w=20.0u l=10.0u ng=2
XMC7 VSSQ VSSQ C7 C7 sg13_hv_pmos w=20.0u l=10.0u ng=2
.ends clamp

VEMF EMF 0 SIN(0 0.7 8)
RCOIL EMF IN 98
VDD VDDQ 0 0.8437
VSS VSSQ 0 -0.6989
COP VOUTP 0 47u
CON VOUTN 0 47u
.ic v(voutp)=0.68 v(voutn)=-0.68
IBN VDDQ IBN 3.923n
RGP GP VOUTP 1k
XK IN VOUTP VOUTN GP GN VDDQ VSSQ keepoff
X2 IN VOUTN GN VDDQ VSSQ VSSQ IBN comp2
XSN IN VOUTN GN VSSQ switch_n
XSP IN VOUTP GP VSSQ switch_p
XC VDDQ VSSQ clamp
CFP IN FLYP 2.2u
CFN IN FLYN 2.2u
RFP FLYP 0 1g
RFN FLYN 0 1g

.control
tran 1m {stop} 0 {tmax}
let run_end_s = vecmax(time)
print run_end_s
.endc
.end
