+ C0 A B 1f
.subckt orphan A B
C1 A B 1f
.ends orphan
