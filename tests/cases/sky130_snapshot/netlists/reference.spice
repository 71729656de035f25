* reference: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt reference VDDC VSSC VSSQ IBIAS1 IBIAS2
XMN1 NG NG VSSC VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=5.0 nf=1
XMN2 NP NG NR VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=40.0 L=5.0 nf=8
XRR NR VSSC VSSQ sky130_fd_pr__res_xhigh_po w=0.35 l=1466.94
XMP1 NG NP VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=20.0 L=10.0 nf=2
XMP2 NP NP VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=20.0 L=10.0 nf=2
XMP3 IBIAS1 NP VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=20.0 L=10.0 nf=2
XMP4 IBIAS2 NP VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W=20.0 L=10.0 nf=2
XMS NP VSSC NG VSSQ sky130_fd_pr__nfet_05v0_nvt W=1.0 L=20.0 nf=1
.ends reference
