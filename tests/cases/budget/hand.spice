* hand count of wiring: S1N 6.5 fF, INV1 1.5 fF, INV1OUT 2.75 fF, the MIM on INV1 left out
.subckt hand INV1 OUT VSS
X0 inv1__a_1_2 VSS cap_cmim l=6u w=6u
C0 S1N VSS 2f
C1 s1n__a_3_4 VSS__1 1.5f
C2 S1N s1n__a_3_4 1e-15
C3 S1N__label1 INV1OUT
+ 2f
C4 INV1 VSS 1f
C5 inv1__x1 INV1OUT__2 0.5f
C6 INV1OUT__2 VSS 0.25f
C7 S1NX VSS 100f
C8 INV1OUTB VSS 100f
M0 OUT INV1 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends hand
