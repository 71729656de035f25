* reference stand-in: 10 Mohm across its supply, bias outputs on 1 Gohm
.subckt reference VDDC VSSC VSSQ IBIAS1 IBIAS2
RREF VDDC VSSC 10Meg
RB1 IBIAS1 VSSC 1G
RB2 IBIAS2 VSSC 1G
.ends reference
