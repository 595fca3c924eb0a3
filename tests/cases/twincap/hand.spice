* hand count of twin capacitances: PLATEP 17 fF, PLATEN 18.75 fF, G1P 3.5 fF, G1N 3.4 fF
.subckt hand IN VSS
X0 PLATEP__label1xt0 G1P__label2xt0 cap_cmim l=6.5u w=6.5u
R0 PLATEP__label1xt0 PLATEP__label1xn1 12.5
C0 PLATEP__label1xt0 VSS 10f
C1 platep__a_1_2n0 VSS__label3xt1 5e-15
C2 PLATEP__label1xn1 PLATEN__label4xt0 2f
C3 PLATEN 0 15.5f
C4 platen__a_7_9t2 IN
+ 1.25e-15
C5 G1P__label2xt0 G1N 3f
C6 G1P VSS 0.5f
C7 G1N__a_3_3n1 VSS 0.4f
C8 PLATEPX VSS 100f
C9 PLATEN__label4xt0 platen__a_7_9t2 9f
.ends hand
