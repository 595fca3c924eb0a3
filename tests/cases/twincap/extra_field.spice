* a capacitor line with a multiplier the sum would miss
.subckt extra VSS
C0 P1 VSS 100f
C1 N1 VSS 50f m=2
.ends extra
