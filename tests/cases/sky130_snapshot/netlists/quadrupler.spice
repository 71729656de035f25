* quadrupler: written by walkchargesizer (make netlists) from build/sky130/sizes.json
.subckt quadrupler GND FLYP FLYN VDDQ VSSQ
XMD1 GND GND FLYP VSSQ sky130_fd_pr__nfet_05v0_nvt W=100.0 L=20.0 nf=10
XMD2 FLYP FLYP VDDQ VSSQ sky130_fd_pr__nfet_05v0_nvt W=100.0 L=20.0 nf=10
XMD3 FLYN FLYN GND VSSQ sky130_fd_pr__nfet_05v0_nvt W=10.0 L=20.0 nf=1
XMD4 VSSQ VSSQ FLYN VSSQ sky130_fd_pr__nfet_05v0_nvt W=10.0 L=20.0 nf=1
.ends quadrupler
