* stand-in NMOS pair with a known input offset {vos}: ideal differential currents
.subckt pair_n_abba outn inp tail outp inn vss
ba outn tail i = 60u / (1 + exp(-(v(inp) - v(inn) - {vos}) / 0.05))
bb outp tail i = 60u - 60u / (1 + exp(-(v(inp) - v(inn) - {vos}) / 0.05))
rtail tail vss 1g
.ends
