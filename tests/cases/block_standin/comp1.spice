* comp1 stand-in: the gate held on its output, 20 Mohm across its supply
.subckt comp1 IN VOUTP GP VDDC VSSC VSSQ IBIAS
RG GP VOUTP 1G
RS VDDC VSSC 20Meg
.ends comp1
