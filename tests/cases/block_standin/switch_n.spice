* switch_n stand-in: 1 kohm from IN to VOUTN
.subckt switch_n IN VOUTN GN VSSQ
RSW IN VOUTN 1k
.ends switch_n
