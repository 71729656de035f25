* comp1 stand-in: the gate held on its output, no supply current
.subckt comp1 IN VOUTP GP VDDC VSSC VSSQ IBIAS
RG GP VOUTP 1G
.ends comp1
