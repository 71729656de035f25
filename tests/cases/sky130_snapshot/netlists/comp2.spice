* comp2: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt comp2_pair F1 IN TAIL VDDC F2 VOUTN
XMP1 F1 IN TAIL VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=11.5 nf=1
XMP2 F2 VOUTN TAIL VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=11.5 nf=1
.ends comp2_pair

.subckt comp2 IN VOUTN GN VDDC VSSC VSSQ IBIAS
XMNB IBIAS IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMNP PB IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMNS1 F1 IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMNS2 F2 IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMPB PB PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMPT TAIL PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMPC VCG PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=20.0 nf=1
Xcomp2_pair F1 IN TAIL VDDC F2 VOUTN comp2_pair
XMNCB VCG VCG VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=1.0 nf=1
XMNC1 D1 VCG F1 VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=20.0 L=1.0 nf=2
XMNC2 D2 VCG F2 VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=20.0 L=1.0 nf=2
XMPL1 D1 D1 VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=8.0 L=10.0 nf=1
XMPL2 D2 D1 VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=9.5 L=10.0 nf=1
XMPO1 W1 D2 VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=3.0 nf=1
XMNO1 W1 IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMNO2 W2 W1 VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=2.0 nf=1
XMPO2 W2 PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=20.0 nf=1
XMPS GS PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=5.0 nf=1
XMPO3 GN W2 GX VDDC sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=10.0 nf=1
XMPG GX IN GS VDDC sky130_fd_pr__pfet_g5v0d10v5 W=8.0 L=0.5 nf=1
XMNO3 GN W2 VOUTN VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5 nf=1
.ends comp2
