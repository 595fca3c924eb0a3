* twin pairs at the 2 % limit: P1 and N1 just inside, P2 and N2 just past, each larger one way and the other
.subckt limits VSS
C0 P1 VSS 100f
C1 N1 VSS 101.99f
C2 P2 VSS 102.01f
C3 N2 VSS 100f
C4 P3 VSS 101.99f
C5 N3 VSS 100f
C6 P4 VSS 100f
C7 N4 VSS 102.01f
.ends limits
