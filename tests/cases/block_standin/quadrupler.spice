* quadrupler stand-in: pump rails held at 1.0 V and -0.83 V, flying nodes on 1 Gohm
.subckt quadrupler GND FLYP FLYN VDDQ VSSQ
VDDQ VDDQ GND 1.0
VSSQ VSSQ GND -0.83
RFLYP FLYP GND 1G
RFLYN FLYN GND 1G
.ends quadrupler
