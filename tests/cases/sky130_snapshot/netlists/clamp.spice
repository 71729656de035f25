* clamp: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt clamp VDDQ VSSQ
XMC0 C1 C1 VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 W=40.0 L=5.0 nf=4
XMC1 C2 C2 C1 C1 sky130_fd_pr__pfet_g5v0d10v5 W=40.0 L=5.0 nf=4
XMC2 C3 C3 C2 C2 sky130_fd_pr__pfet_g5v0d10v5 W=40.0 L=5.0 nf=4
XMC3 VSSQ VSSQ C3 C3 sky130_fd_pr__pfet_g5v0d10v5 W=40.0 L=5.0 nf=4
.ends clamp
