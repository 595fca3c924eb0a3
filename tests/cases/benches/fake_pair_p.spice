* stand-in PMOS pair with a known input offset {vos}: ideal differential currents
.subckt pair_p_2d outn inp tail outp inn vdd
ba tail outn i = 60u / (1 + exp((v(inp) - v(inn) - {vos}) / 0.05))
bb tail outp i = 60u - 60u / (1 + exp((v(inp) - v(inn) - {vos}) / 0.05))
rtail tail vdd 1g
.ends
