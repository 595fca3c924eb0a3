* written for the coupling tests: capacitors split over continuation lines, A to B 0.5 fF in all
.subckt continued A B VSS
C0 A
+ B 0.3f
C1 A__label1xt0 B
+ 0.2f
C2 A VSS
+ 1f
.ends continued
