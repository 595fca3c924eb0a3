.subckt discriminator IN FILT VCM VTH AZ IBIAS OUT VDD VSS

* FILTER
XCHPF FILT IN cap_cmim w=18.5u l=18.5u
XRHPF FILT VCM VSS rppd w=1u l=10u b=0

* INPUT SWITCHES
* subtraction and storage gates of PLATEP, matched with the replica pair of PLATEN
XSWFILTN PLATEP AZINB FILT VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSWFILTP PLATEP AZIN FILT VDD sg13_lv_pmos w=32u l=0.13u ng=16
XSWVTHN PLATEP AZIN VTH VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSWVTHP PLATEP AZINB VTH VDD sg13_lv_pmos w=32u l=0.13u ng=16
* replica pair of PLATEN, matched
XSWVCMSUBN PLATEN AZINB VCM VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSWVCMSUBP PLATEN AZIN VCM VDD sg13_lv_pmos w=32u l=0.13u ng=16
XSWVCMSTON PLATEN AZIN VCM VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSWVCMSTOP PLATEN AZINB VCM VDD sg13_lv_pmos w=32u l=0.13u ng=16

* STORAGE
* the two C_az, matched, top plates on the switches
XCAZP1 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP2 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP3 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP4 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP5 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP6 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP7 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZP8 PLATEP G1P cap_cmim w=6.5u l=6.5u
XCAZN1 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN2 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN3 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN4 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN5 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN6 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN7 PLATEN G1N cap_cmim w=6.5u l=6.5u
XCAZN8 PLATEN G1N cap_cmim w=6.5u l=6.5u

* STAGE 1
* pair, matched
XPAIRP1 S1N G1P TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XPAIRP2 S1N G1P TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XPAIRN1 S1P G1N TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XPAIRN2 S1P G1N TAIL1 VSS sg13_lv_nmos w=6u l=0.5u ng=2
* loads, matched
XLOADN1 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN2 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN3 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN4 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN5 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN6 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN7 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN8 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADN9 S1N CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP1 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP2 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP3 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP4 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP5 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP6 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP7 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP8 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLOADP9 S1P CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* feedback switches, matched
XFBP G1P AZFB S1N VSS sg13_lv_nmos w=4u l=0.5u ng=2
XFBN G1N AZFB S1P VSS sg13_lv_nmos w=4u l=0.5u ng=2

* CMFB
* sense pairs, matched
XCMSENSEP CMSENSE S1P CMTAILP VSS sg13_lv_nmos w=2u l=0.5u ng=1
XCMREFP CMFB VCM CMTAILP VSS sg13_lv_nmos w=2u l=0.5u ng=1
XCMSENSEN CMSENSE S1N CMTAILN VSS sg13_lv_nmos w=2u l=0.5u ng=1
XCMREFN CMFB VCM CMTAILN VSS sg13_lv_nmos w=2u l=0.5u ng=1
* diodes, matched
XCMDIODE CMFB CMFB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XCMSENSEDIODE CMSENSE CMSENSE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* STAGE 2
* pair, matched
XPAIR2P1 S2DIODE S1P TAIL2 VSS sg13_lv_nmos w=1u l=0.3u ng=1
XPAIR2P2 S2DIODE S1P TAIL2 VSS sg13_lv_nmos w=1u l=0.3u ng=1
XPAIR2N1 S2OUT S1N TAIL2 VSS sg13_lv_nmos w=1u l=0.3u ng=1
XPAIR2N2 S2OUT S1N TAIL2 VSS sg13_lv_nmos w=1u l=0.3u ng=1
* mirror loads, matched
XMIRDIODE1 S2DIODE S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIRDIODE2 S2DIODE S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIRDIODE3 S2DIODE S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIRDIODE4 S2DIODE S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIROUT1 S2OUT S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIROUT2 S2OUT S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIROUT3 S2OUT S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIROUT4 S2OUT S2DIODE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* BIAS
* diode, tails and CMFB tails, matched
XBIASDIODE IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_1 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_2 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_3 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_4 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_5 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_6 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_7 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_8 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_9 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_10 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_11 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_12 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_13 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_14 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_15 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL1_16 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_1 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_2 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_3 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_4 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_5 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_6 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_7 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XTAIL2_8 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XCMTAILP CMTAILP IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XCMTAILN CMTAILN IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
* delay sinks of the phase generator
XSINKIN1 INDELAYSINK IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XSINKIN2 INDELAYSINK IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XSINKIN3 INDELAYSINK IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XSINKHOLD HOLDDELAYSINK IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* OUTPUT
* coupling capacitor, top plate on INV1
XCC INV1 S2OUT cap_cmim w=3.6u l=3.6u
* first inverter and its short
XINV1N INV1OUT INV1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XINV1P INV1OUT INV1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSHORT1 INV1 AZFB INV1OUT VSS sg13_lv_nmos w=1u l=0.5u ng=1
* inverters, skewed for the rising output
XINV2N INV2OUT INV1OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV2P INV2OUT INV1OUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XINV3N INV3OUT INV2OUT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XINV3P INV3OUT INV2OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* output gate, NOR of INV3OUT and HOLD
XOUTN1 OUT INV3OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUTN2 OUT HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUTP1 OUTSTACK HOLD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XOUTP2 OUT INV3OUT OUTSTACK VDD sg13_lv_pmos w=8u l=0.13u ng=4

* PHASES
* feedback phase
XAZBN AZB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAZBP AZB AZ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XAZFBN AZFB AZB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAZFBP AZFB AZB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* input phase, falling edge delayed by a starved inverter
XINDELAYP INDELAY AZB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINDELAYN INDELAY AZB INDELAYSINK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAZINBN1 AZINB AZ VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAZINBN2 AZINB INDELAY VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAZINBP1 AZINSTACK AZ VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XAZINBP2 AZINB INDELAY AZINSTACK VDD sg13_lv_pmos w=8u l=0.13u ng=4
XAZINN AZIN AZINB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XAZINP AZIN AZINB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
* hold phase, falling edge delayed by a starved inverter into a MIM load
XHOLDDELAYP HOLDDELAY AZB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHOLDDELAYN HOLDDELAY AZB HOLDDELAYSINK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCHOLD HOLDDELAY VSS cap_cmim w=6u l=6u
XHOLDBN1 HOLDB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XHOLDBN2 HOLDB HOLDDELAY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XHOLDBP1 HOLDSTACK AZ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XHOLDBP2 HOLDB HOLDDELAY HOLDSTACK VDD sg13_lv_pmos w=2u l=0.13u ng=1
XHOLDN HOLD HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XHOLDP HOLD HOLDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends discriminator
