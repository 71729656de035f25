* comp2 stand-in: the gate held on its output, 40 Mohm across its supply
.subckt comp2 IN VOUTN GN VDDC VSSC VSSQ IBIAS
RG GN VOUTN 1G
RS VDDC VSSC 40Meg
.ends comp2
