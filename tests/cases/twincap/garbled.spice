* a capacitor line without its value
.subckt garbled VSS
C0 P1 VSS 100f
C1 N1 VSS
C2 P2 VSS 1f
.ends garbled
