* a capacitor line whose value is no capacitance
.subckt garbled VSS
C0 P1 VSS 100f
C1 N1 VSS 1.2x
.ends garbled
