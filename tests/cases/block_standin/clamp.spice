* clamp stand-in: nothing across the rails
.subckt clamp VDDQ VSSQ
.ends clamp
