* written for the preamp sizing tests: the subcircuits the levers touch, cut down from the block netlist
.subckt disc_n05 S1N G1P TAIL1 S1P G1N AZFB CMSENSE CMTAILP CMFB VCM CMTAILN INV1 INV1OUT VSS
XD0_0 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2
XA0_1 S1N G1P TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XB0_2 S1P G1N TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XC1_1 G1P AZFB S1N VSS sg13_lv_nmos w=2u l=0.5u ng=1
XF2_1 CMSENSE S1P CMTAILP VSS sg13_lv_nmos w=1u l=0.5u ng=1
XG2_2 CMFB VCM CMTAILP VSS sg13_lv_nmos w=1u l=0.5u ng=1
XH2_3 CMSENSE S1N CMTAILN VSS sg13_lv_nmos w=1u l=0.5u ng=1
XJ3_0 INV1 AZFB INV1OUT VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends disc_n05
.subckt disc_p05 S1N CMFB VDD S1P CMSENSE S2DIODE S2OUT
XA0_1 S1N CMFB VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=2
XB0_2 S1P CMFB VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=2
XC1_1 CMFB CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends disc_p05
.subckt disc_rhpf FILT VCM VSS
XR0_0 FILT VCM VSS rppd w=2u l=20u b=0
.ends disc_rhpf
.subckt discriminator IN FILT VCM VTH AZ IBIAS OUT VDD VSS
Xstage1 S1N G1P TAIL1 S1P G1N AZFB CMSENSE CMTAILP CMFB VCM CMTAILN INV1 INV1OUT VSS disc_n05
Xloads S1N CMFB VDD S1P CMSENSE S2DIODE S2OUT disc_p05
Xrhpf FILT VCM VSS disc_rhpf
.ends discriminator
