* Tiny extracted netlist of the deck variant tests
.subckt tiny IN AZ OUT IBIAS VDD VSS
X4 tail1__label11xt23 g1p__label9xt11 s1n__a_12301_16279t1 VSS__label4xt65 sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X7 tail1__label11xt13 IBIAS__label2xt10 VSS__label4xt66 VSS__label4xt65 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
R0 IN__label0xt0 g1p 1k
R1 s1n OUT__label8xn0 10k
R2 VDD tail1 10k
R3 OUT VSS 100k
R4 IBIAS VSS 100k
Rw0 IN IN__label0xt0 4.5643
Rw1 g1p g1p__label9xt11 52.1
Rw2 s1n s1n__a_12301_16279t1 31.5
Rw3 OUT OUT__label8xn0 12
Rw4 tail1 tail1__label11xt23 8.25
Rw5 tail1 tail1__label11xt13 6.5
Rw6 VSS VSS__label4xt65 2
Rw7 VSS VSS__label4xt66 1.5
Rw8 IBIAS IBIAS__label2xt10 40.2
Cw0 AZ__label7xn1 OUT__label8xn0 6.74725e-17
Cw1 s1n__a_12301_16279t1 OUT__label8xn0 1.2e-16
Cw2 g1p__label9xt11 VSS__label4xt65 3e-16
Cw3 s1n__a_12301_16279t1 g1p__label9xt11 2e-16
Cw4 tail1__label11xt23 VSS__label4xt65 5e-16
.ends tiny
