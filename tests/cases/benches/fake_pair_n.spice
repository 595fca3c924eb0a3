* stand-in NMOS pair with a known input offset {vos}: ideal differential currents and known capacitors, device A on INP and OUTN, B on INN and OUTP
.subckt pair_n_abba outn inp tail outp inn vss
ba outn tail i = 60u / (1 + exp(-(v(inp) - v(inn) - {vos}) / 0.05))
bb outp tail i = 60u - 60u / (1 + exp(-(v(inp) - v(inn) - {vos}) / 0.05))
rtail tail vss 1g

* CAPACITORS
cgb_a inp vss {cgb_a}
cgb_b inn vss {cgb_b}
cgs_a inp tail {cgs_a}
cgs_b inn tail {cgs_b}
cgd_a inp outn {cgd_a}
cgd_b inn outp {cgd_b}
cdb_a outn vss {cdb_a}
cdb_b outp vss {cdb_b}
cds_a outn tail {cds_a}
cds_b outp tail {cds_b}
cgates inp inn {cgates}
cdrains outn outp {cdrains}
ctail tail vss {ctail}
.ends
