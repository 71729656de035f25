* switch_p: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt switch_p IN VOUTP GP VSSQ
XMSW VOUTP GP IN VOUTP sky130_fd_pr__pfet_g5v0d10v5 W=80.0 L=0.5 nf=8
.ends switch_p
