* written for the coupling tests: a capacitor with a multiplier, which a reader of the first three fields would take as 50 fF
.subckt extra A B VSS
C0 A VSS 1f
C1 A B 50f m=2
.ends extra
