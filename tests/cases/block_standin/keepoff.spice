* keepoff stand-in: VOUTP held 0.35 V below VDDQ and VOUTN 0.23 V above VSSQ
.subckt keepoff IN VOUTP VOUTN GP GN VDDQ VSSQ
VKP VDDQ VOUTP 0.35
VKN VOUTN VSSQ 0.23
.ends keepoff
