* switch_p stand-in: open
.subckt switch_p IN VOUTP GP VSSQ
.ends switch_p
