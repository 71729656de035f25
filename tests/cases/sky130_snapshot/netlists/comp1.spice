* comp1: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt comp1_pair F1 IN TAIL VSSQ F2 VOUTP
XMN1 F1 IN TAIL VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=5.0 nf=1
XMN2 F2 VOUTP TAIL VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=5.0 nf=1
.ends comp1_pair

.subckt comp1 IN VOUTP GP VDDC VSSC VSSQ IBIAS
XMNB IBIAS IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=20.0 nf=1
XMNT TAIL IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=20.0 nf=1
XMNP PB IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=20.0 nf=1
XMNC VCG IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=20.0 nf=1
XMPB PB PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMP1 F1 PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=20.0 nf=1
XMP2 F2 PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=10.0 L=20.0 nf=1
Xcomp1_pair F1 IN TAIL VSSQ F2 VOUTP comp1_pair
XMCB VCG VCG VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=5.0 nf=1
XMC1 D1 VCG F1 VDDC sky130_fd_pr__pfet_g5v0d10v5 W=20.0 L=1.0 nf=2
XMC2 D2 VCG F2 VDDC sky130_fd_pr__pfet_g5v0d10v5 W=20.0 L=1.0 nf=2
XMNL1 D1 D1 VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=8.0 L=10.0 nf=1
XMNL2 D2 D1 VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=9.3 L=10.0 nf=1
XMPO1 W1 PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=20.0 nf=1
XMNO1 W1 D2 VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=1.0 nf=1
XMPO2 W2 W1 VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=1.0 nf=1
XMNO2 W2 IBIAS VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=20.0 nf=1
XMPO3 GP W2 VOUTP VOUTP sky130_fd_pr__pfet_g5v0d10v5 W=4.0 L=0.5 nf=1
XMNO3 GP W2 GX VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5 nf=1
XMNG GX IN VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=0.5 nf=1
.ends comp1
