* stand-in PMOS pair with a known input offset {vos}: ideal differential currents and known capacitors, device A on INP and OUTN, B on INN and OUTP
.subckt pair_p_2d outn inp tail outp inn vdd
ba tail outn i = 60u / (1 + exp((v(inp) - v(inn) - {vos}) / 0.05))
bb tail outp i = 60u - 60u / (1 + exp((v(inp) - v(inn) - {vos}) / 0.05))
rtail tail vdd 1g

* CAPACITORS
cgb_a inp vdd {cgb_a}
cgb_b inn vdd {cgb_b}
cgs_a inp tail {cgs_a}
cgs_b inn tail {cgs_b}
cgd_a inp outn {cgd_a}
cgd_b inn outp {cgd_b}
cdb_a outn vdd {cdb_a}
cdb_b outp vdd {cdb_b}
cds_a outn tail {cds_a}
cds_b outp tail {cds_b}
cgates inp inn {cgates}
cdrains outn outp {cdrains}
ctail tail vdd {ctail}
.ends
