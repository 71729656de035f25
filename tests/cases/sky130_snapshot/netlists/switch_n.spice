* switch_n: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt switch_n IN VOUTN GN VSSQ
XMSW VOUTN GN IN VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=20.0 L=0.5 nf=2
.ends switch_n
