* stand-in resistor pair of known values {ra} and {rb}
.subckt res_pair ra rc rb vss
r1 ra rc {ra}
r2 rb rc {rb}
.ends
