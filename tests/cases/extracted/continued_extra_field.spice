* written for the coupling tests: a multiplier on a continuation line of a capacitor
.subckt continued A B VSS
C0 A VSS 1f
C1 A B 50f
+ m=2
.ends continued
