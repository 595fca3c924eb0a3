* OUTN 1 aF over its budget of 4 fF, OUTP 1 aF under its own
.subckt amp INP INN OUTN OUTP IREF VDD VSS
C0 OUTN VSS 3f
C1 outn__a_1_1 OUTP 1.001f
C2 OUTP VSS 2.998f
C3 INP VSS 5f
.ends amp
