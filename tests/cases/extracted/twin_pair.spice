* written for the coupling tests: a pair whose INP couples 0.50 fF to its own drain OUTN
.subckt pair OUTN INP TAIL OUTP INN VSS
C0 INP__label1xt0 OUTN__label2xt0 0.30f
C1 INP__label1xt1 OUTN 2e-16
C2 INN OUTP__label4xt3 0.5f
C3 INP TAIL 1.00f
C4 INN TAIL__label3xt2 1.10f
C5 INP VSS 3.0f
C6 INN VSS 3.0f
C7 INP INN 0.2f
C8 INP__label1xt0 INP__label1xt1 5f
R0 INP__label1xt0 INP__label1xt1 12.5
.ends pair
