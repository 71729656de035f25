* keepoff: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt keepoff IN VOUTP VOUTN GP GN VDDQ VSSQ
XMKP VOUTP VOUTP VDDQ VSSQ sky130_fd_pr__nfet_05v0_nvt W=40.0 L=5.0 nf=4
XMKN VSSQ VSSQ VOUTN VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=40.0 L=5.0 nf=4
XMPU GP IN VOUTP VOUTP sky130_fd_pr__pfet_g5v0d10v5 W=4.0 L=0.5 nf=1
XMPD GN IN VOUTN VSSQ sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5 nf=1
.ends keepoff
