* two instances of one cell, each with a dummy of each type and two devices off the rails
.subckt cell A VDD VSS
XD VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XP VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XM A VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XC INNER A cap_cmim w=1.15u l=1.15u
.ends cell

.subckt top IN VDD VSS
Xone IN VDD VSS cell
Xtwo MID VDD VSS cell
.ends top
