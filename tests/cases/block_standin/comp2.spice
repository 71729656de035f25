* comp2 stand-in: the gate held on its output, no supply current
.subckt comp2 IN VOUTN GN VDDC VSSC VSSQ IBIAS
RG GN VOUTN 1G
.ends comp2
