# Discriminator sizing

The discriminator is the plan's auto-zeroed comparator drawn with kit devices only. The input filter feeds two storage capacitors through transmission gates. Stage 1 is an NMOS pair with PMOS current-source loads and a CMFB on the load gates, closed in unity feedback during storage. Stage 2 is a five-transistor amplifier that converts to a single output (S2OUT). S2OUT drives the first inverter through a coupling capacitor, and the inverter is shorted input to output during storage. Two more inverters and a NOR with the hold phase drive OUT. A phase generator derives the feedback, input and hold phases from AZ, and a reset pulse that shorts S2OUT to stage 2's mirror diode at the start of every storage phase, so that stage 2 settles from its balanced point whichever rail the comparator left it at (section Storage from a firing comparator).

The circuit is the block request `discriminator.yaml` with its ten cell requests under `cells/`. `make` builds every cell and writes the block netlist with `python3 -m genmatch block`, and that netlist is the schematic that `signoff/discriminator.toml` judges. The sizes were first found on a hand-written netlist of the same devices (commit 7fe3698). Layout parasitics will slow the delay and lower the cutoff margin, so the margins below are what the layout may spend.

## Departures from the plan

- The feedback switches are NMOS with a channel length of 0.5 um. At ss_cold a 24 um NMOS of 0.13 um measures 29 kOhm at 0.6 V and 71 kOhm at 0.65 V, so it cannot close the storage loop at the plan's output common mode. A transmission gate or PMOS switch cannot be used either, because at ss_hot a 16 um PMOS drain leaks 0.75 nA into the storage node, where an NMOS drain of the same width leaks about 4 pA. The 0.5 um NMOS has a threshold about 0.2 V lower and measures 1.2 kOhm for 24 um at 0.6 V at ss_cold. The first inverter's short uses the same length for the same reason.
- The CMFB compares the stage 1 outputs with VCM. With a load width nine times the CMFB diode's (4.5 times since the storage change below) the loop settles about 15 mV above VCM (0.61 to 0.62 V), which keeps the stage 1 tail at 0.16 V or more at ss_cold. The plan's 0.65 V would need a reference the ports do not offer.
- Stage 1 runs at 2 x 37.5 uA (16 tail units) and stage 2 at 35 uA. With the plan's 2 x 30 uA (12 tail units, 8 loads per side) the delay is 2.41 ns at ss_hot and 2.59 ns at ss_cold, and the gain 42.2 dB at ss_hot. Stage 2 is the simple mirror-loaded pair. A symmetrical amplifier of the same supply current, which we tried first, left the delay at 3.6 ns at ss_hot because its output branch carries only part of the current. The stage 2 pair is small (1 um per unit) because its gate-drain capacitance is multiplied by the stage 2 gain on S1N.
- The gain and noise benches hold G1P, G1N and INV1 through 100 MOhm, not 1 TOhm. The pair's gate tunnelling current of a few pA puts the held point 230 to 285 mV away from the stored point with 1 TOhm and up to 4.4 mV away with 1 GOhm (ff_cold). With 100 MOhm it is 0.13 to 0.82 mV away, and the hold corner lies near 2.7 kHz, below the 10 kHz noise band. The hold resistors are noiseless (`noisy=0`). INV1 floats on the coupling capacitor in the subtraction phase too, and in an earlier sizing the operating point without its hold fell back to gmin stepping and landed 20 mV off at ss_cold.

## Cells

Each cell holds devices of one type and one channel length, as groups in one ring (see the README, section Row cells). Matched groups are held to a common centroid with dummies at the ends of their rows.

| cell | groups (matched in bold) |
|---|---|
| `disc_caps` | C_HPF, the two C_az of 8 units each, the coupling capacitor, the hold capacitor |
| `disc_rhpf` | R_HPF |
| `disc_n013_gates`, `disc_p013_gates` | **input gates with their replica** (`ABCEECBA`) |
| `disc_n013_logic`, `disc_p013_logic` | inverters, output gate, phase logic and the reset pulse, one group for each unit size |
| `disc_n05` | **stage 1 pair**, **feedback switches**, **CMFB pairs**, the first inverter's short |
| `disc_p05` | **stage 1 loads** (two fingered units a side in one row), **CMFB diodes**, **stage 2 mirror** |
| `disc_n03` | **stage 2 pair**, the reset of S2OUT |
| `disc_n1` | **bias diode with the stage 1 and stage 2 tails** (ratio 1 : 16 : 8), **CMFB tails**, the delay sinks |
| `disc_rcap` | the reset pulse's delay capacitor |

A matched group needs a common centroid, so some devices of the first netlist became more units of the same total width: each input gate is two units (10/0.13 um NMOS and 20/0.13 um PMOS), each feedback switch two units of 2/0.5 um, each CMFB device two units of 1/0.5 um, each CMFB diode two units of 1/0.5 um and each CMFB tail two units of 4/1 um (both twice the first width, see Storage after extraction). The loads are two units of 4.5/0.5 um with two fingers per side (first ten units of 0.9/0.5 um per side, since nine units a side have no common centroid in any array). R_HPF is 2 um wide and 20 um long, the same ten squares as the first 1 x 10 um, because a 2 um Rppd line varies less (SG13G2 Process Specification, section 2.8). The C_az groups are not matched yet, because a matched capacitor group shares one top plate and the two C_az have their top plates on PLATEP and PLATEN. The hold capacitor has its top plate on HOLDDELAY.

## Devices

The table gives each device of the block; the cells split some of them into units as above. Lengths are 0.13 um for switches and logic, 0.5 um for the analog devices, 1 um for the bias mirror and 0.3 um for the stage 2 pair. Widths are the unit's total width over its fingers.

| devices | unit | count | reason |
|---|---|---|---|
| XCHPF | MIM 18.5 x 18.5 um, 516 fF | 1 | passband ratio near 0.78 against C_Disc of 143 to 172 fF, bottom plate on IN so its substrate capacitance loads the CSA and not FILT |
| XRHPF | Rppd 1 x 10 um, 2.64 kOhm at tt | 1 | tau near 1.8 ns, corner 118 to 147 MHz, amplitude above 10 mV at ff_cold |
| XSWFILTN, XSWVTHN, XSWVCMSUBN, XSWVCMSTON | NMOS 20/0.13 um, 10 fingers | 4 | input gates sized at ss_cold, where a 16/32 um gate measures 2.2 kOhm at 0.6 V, and widened by a quarter so that a storage that begins with the comparator firing completes there |
| XSWFILTP, XSWVTHP, XSWVCMSUBP, XSWVCMSTOP | PMOS 40/0.13 um, 20 fingers | 4 | PMOS half of the same gates, the VCM pair being the replica of the FILT and VTH pair |
| XCAZP1 to XCAZP8, XCAZN1 to XCAZN8 | MIM 6.5 x 6.5 um, 64.4 fF | 16 | C_az of 515 fF per side, top plates on the switches |
| XPAIRP1, XPAIRP2, XPAIRN1, XPAIRN2 | NMOS 6/0.5 um, 2 fingers | 4 | gm 0.57 mS per side at 37.5 uA, Vgs 0.39 V, two units per side for an ABBA pair |
| XLOADN1 to XLOADN9, XLOADP1 to XLOADP9 | PMOS 1/0.5 um | 18 | 37.5 uA per side from the CMFB node, ratio 9 to the CMFB diode (drawn as two fingered units of 4.5/0.5 um a side, ratio 4.5) |
| XFBP, XFBN | NMOS 4/0.5 um, 2 fingers | 2 | unity feedback in storage, NMOS only against leakage, 0.5 um so that it conducts at 0.61 V at ss_cold |
| XCMSENSEP, XCMSENSEN | NMOS 2/0.5 um | 2 | sense the stage 1 outputs |
| XCMREFP, XCMREFN | NMOS 2/0.5 um | 2 | reference side at VCM, their current sets the load gates |
| XCMDIODE | PMOS 1/0.5 um | 1 | CMFB node, mirrored 1 to 9 by the loads (drawn 2/0.5 um, 1 to 4.5) |
| XCMSENSEDIODE | PMOS 1/0.5 um | 1 | matches the sense side's drain voltage to the reference side |
| XPAIR2P1, XPAIR2P2, XPAIR2N1, XPAIR2N2 | NMOS 1/0.3 um | 4 | small gate-drain capacitance on S1N, 0.3 um is 0.23 ns faster at ss_hot than 0.5 um |
| XMIRDIODE1 to XMIRDIODE4, XMIROUT1 to XMIROUT4 | PMOS 1/0.5 um | 8 | stage 2 mirror, 17.5 uA per side |
| XBIASDIODE | NMOS 4/1 um, 2 fingers | 1 | takes the 5 uA of IBIAS |
| XTAIL1_1 to XTAIL1_16 | NMOS 4/1 um, 2 fingers | 16 | stage 1 tail, 75 uA at tt, a fixed mirror output |
| XTAIL2_1 to XTAIL2_8 | NMOS 4/1 um, 2 fingers | 8 | stage 2 tail, 35 uA at tt |
| XCMTAILP, XCMTAILN | NMOS 4/1 um, 2 fingers | 2 | CMFB tails, 5 uA each (drawn 8/1 um, 10 uA each) |
| XSINKIN1 to XSINKIN3 | NMOS 4/1 um, 2 fingers | 3 | 15 uA sink of the input phase delay |
| XSINKHOLD | NMOS 4/1 um, 2 fingers | 1 | 5 uA sink of the hold delay |
| XCC | MIM 3.6 x 3.6 um, 20 fF | 1 | couples S2OUT into INV1 with a ratio near 0.8, top plate on INV1 |
| XINV1N, XINV1P | NMOS 1/0.13 um, PMOS 0.5/0.13 um | 2 | first inverter, switching point 0.49 to 0.60 V so that its short conducts at ss_cold |
| XSHORT1 | NMOS 1/0.5 um | 1 | stores the inverter's switching point, NMOS only with the input resting below it |
| XINV2N, XINV2P | NMOS 0.5/0.13 um, PMOS 2/0.13 um | 2 | switching point high, reacts early to the falling INV1OUT |
| XINV3N, XINV3P | NMOS 2/0.13 um, PMOS 1/0.13 um | 2 | switching point low, reacts early to the rising INV2OUT |
| XOUTN1, XOUTN2 | NMOS 1/0.13 um | 2 | NOR of INV3OUT and HOLD, pull-down |
| XOUTP1, XOUTP2 | PMOS 8/0.13 um, 4 fingers | 2 | series pull-up of the NOR, drives 20 fF |
| XAZBN, XAZBP | NMOS 0.5/0.13 um, PMOS 1/0.13 um | 2 | AZ inverted |
| XAZFBN, XAZFBP | NMOS 1/0.13 um, PMOS 2/0.13 um | 2 | feedback phase, drives the feedback switches and the short |
| XINDELAYP, XINDELAYN | PMOS 1/0.13 um, NMOS 0.5/0.13 um | 2 | falling edge delayed by the 15 uA sink |
| XAZINBN1, XAZINBN2 | NMOS 2/0.13 um | 2 | NOR of AZ and INDELAY, pull-down |
| XAZINBP1, XAZINBP2 | PMOS 8/0.13 um, 4 fingers | 2 | NOR pull-up, drives about 110 fF of input gates |
| XAZINN, XAZINP | NMOS 4/0.13 um, 2 fingers, PMOS 8/0.13 um, 4 fingers | 2 | AZIN for the other side of the input gates |
| XHOLDDELAYP, XHOLDDELAYN | PMOS 1/0.13 um, NMOS 0.5/0.13 um | 2 | falling edge delayed by the 5 uA sink |
| XCHOLD | MIM 6 x 6 um, 55 fF | 1 | load of the hold delay, release 5.4 to 8.0 ns after AZ falls on the block netlist and 6.9 to 11.0 ns on the drawn block (section Release of the hold) |
| XHOLDBN1, XHOLDBN2, XHOLDBP1, XHOLDBP2 | NMOS 0.5/0.13 um, PMOS 2/0.13 um | 4 | NOR of AZ and HOLDDELAY |
| XHOLDN, XHOLDP | NMOS 0.5/0.13 um, PMOS 1/0.13 um | 2 | HOLD |
| XRSTDELAYN, XRSTDELAYP | NMOS 0.5/0.13 um from the hold delay's 5 uA sink, PMOS 1/0.13 um | 2 | RSTDELAY, AZ inverted with its falling edge delayed by the sink, which the hold delay uses only while AZ is low |
| XCRST | MIM 3 x 3 um | 1 | load of the reset delay |
| XRSTDELAYBN, XRSTDELAYBP | NMOS 0.5/0.13 um, PMOS 1/0.13 um | 2 | RSTDELAY inverted |
| XRSTN1, XRSTN2 | NMOS 1/0.13 um | 2 | NOR of AZB and RSTDELAYB, pull-down |
| XRSTP1, XRSTP2 | PMOS 2/0.13 um | 2 | series pull-up of the NOR, drives RST, high from AZ rising until RSTDELAY falls through the inverter's switching point |
| XRST | NMOS 2/0.3 um | 1 | shorts S2OUT to S2DIODE while RST is high, at the stage 2 pair's length so that it sits in the pair's cell beside both nets |

The block has 142 devices: 70 NMOS, 51 PMOS, 20 MIM capacitors and one Rppd resistor.

Matched groups are the input gates with their replica, the two C_az, the stage 1 pair, loads and feedback switches, the CMFB pairs and diodes, the stage 2 pair and mirror, and the bias diode with the tails and CMFB tails.

## Operating point at tt (first netlist, commit 7fe3698)

Subtraction phase at the held point, FILT at VCM and VTH at VCM. Currents are per unit.

| device | Id (uA) | Vgs (V) | Vov (mV) | Vds (V) | gm (uS) | gm/Id (1/V) | ro (kOhm) |
|---|---|---|---|---|---|---|---|
| stage 1 pair unit | 18.8 | 0.386 | 79 | 0.387 | 283 | 15.1 | 70 |
| stage 1 load unit | 4.17 | 0.574 | 210 | 0.585 | 35 | 8.5 | 2170 |
| stage 1 tail unit | 4.69 | 0.317 | 65 | 0.229 | 80 | 17.0 | 277 |
| CMFB sense device | 2.74 | 0.351 | 34 | 0.328 | 53 | 19.3 | 343 |
| CMFB reference device | 2.08 | 0.335 | 19 | 0.362 | 43 | 20.8 | 436 |
| stage 2 pair unit | 8.74 | 0.470 | 122 | 0.475 | 103 | 11.8 | 188 |
| stage 2 mirror unit | 4.37 | 0.579 | 216 | 0.579 | 36 | 8.3 | 2060 |
| stage 2 tail unit | 4.37 | 0.317 | 65 | 0.145 | 75 | 17.2 | 224 |

Vov is |Vgs| minus the model's threshold. The stage 1 gates and outputs sit at 0.615 V and the stage 1 tail at 0.229 V. Stage 1 has gm 0.57 mS and 30 kOhm per side (gain 17 from its gates), stage 2 has gm 0.21 mS and 80 kOhm (gain 16.5), and FILT reaches the gates at 0.77. The stage 2 tail has only 10 mV of margin at tt and leaves saturation at ss_cold (0.07 V), where stage 2 runs on about 29 uA and stage 1 on 66 uA.

Supply current at tt is 75 uA in stage 1, 35 uA in stage 2, 9.6 uA in the CMFB and 5 uA in the reference (123.5 uA measured). The drawn block's CMFB takes about 10 uA more (see Storage after extraction).

## Results

Figures of the block netlist at commit dc462f6, from `signoff sim signoff/discriminator.toml BENCH --corner CORNER --schematic` for each bench and corner, after `make`.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| gain | gain.a0_db (dB) | 46.79 | 42.81 | 48.49 | 49.28 | at least 40 |
| noise | noise.vn_mv (mV rms) | 0.117 | 0.164 | 0.128 | 0.091 | at most 0.6 |
| current | current.idd_ua (uA, 1.2 V) | 123.0 | 123.6 | 105.1 | 124.5 | at most 150 |
| delay | delay.td_ns (ns) | 2.074 | 2.318 | 2.487 | 1.970 | at most 3 |
| cutoff | filter.fc_mhz (MHz) | 140.2 | 118.8 | 128.4 | 148.3 | at most 300 |
| amplitude (stretch) | filter.amp_mv (mV) | 11.75 | 13.33 | 13.12 | 10.14 | at least 9 |

| unbound figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| filter.c_disc_subtraction_ff (fF) | 168.0 | 158.7 | 148.0 | 176.7 |
| filter.c_disc_storage_ff (fF) | 30.5 | 31.8 | 31.3 | 29.5 |
| filter.c_hpf_ff (fF) | 516.3 | 567.9 | 567.5 | 464.9 |
| filter.passband_ratio | 0.893 | 0.926 | 0.941 | 0.826 |
| current.idd_vth_at_vcm_ua (uA) | 131.6 | 132.3 | 110.4 | 134.7 |
| gain.held_off_mv (mV) | 0.40 | 0.32 | 0.13 | 0.81 |
| current.idd_ua with tests/faults/tail_doubled.patch (uA) | 171.2 | 161.9 | 139.8 | 181.4 |

C_Disc is the capacitance on FILT apart from C_HPF, taken at 100 MHz as the imaginary part of the current through C_HPF over v(FILT). It includes R_HPF's small body capacitance. The corner is taken 3 dB below the largest |v(FILT)/v(IN)| up to 10 GHz, which lies above the 100 MHz passband because the input gate isolates C_az at GHz frequencies.

The gain step check `gain_step.a0_step_db` gives 46.83 dB at tt against 46.79 dB from `.ac` (`tests/test_discriminator.py` holds them within 1 dB).

The tail fault gives the stage 1 tail 32 units instead of 16. It fails the current row at three corners, which `signoff run signoff/discriminator.toml` checks as the fault tail_doubled. At ss_cold the doubled tail is squeezed into triode by the pair's higher Vgs and the supply stays at 139.8 uA. The faulted figures come from the same command on a copy of commit dc462f6 with the patch applied.

## Other checks

These were short bare ngspice runs on the first netlist (commit 7fe3698) and are not benches of this step.

| check | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| feedback phase falls after AZ (ns) | 0.13 | 0.18 | 0.17 | 0.10 |
| input phase falls after AZ (ns) | 0.78 | 0.92 | 1.10 | 0.66 |
| hold falls after AZ (ns) | 6.13 | 6.62 | 8.02 | 5.43 |
| input phase rises after AZ (ns) | 0.21 | 0.32 | 0.31 | 0.14 |
| VTH step of 15.3 mV left after a 10 ns storage (%) | 0.02 | 0.26 | 0.49 | 0.00 |
| highest OUT in the 50 ns after release, VTH 4 mV above VCM (V) | 0.022 | 0.013 | 0.024 | 0.026 |

The stage 1 output common mode dips by up to 0.17 V as the feedback switches open and settles within 5 ns, before the hold releases OUT. The stored gates' common mode settles through the feedback switches alone, with a time constant near 5 ns at ss_cold, which affects no differential figure.

Eight mismatch samples of the delay bench at ss_cold gave 2.37 to 2.61 ns on the first netlist.

## Auto-zero rows

Figures of the block netlist at commit c8450e0, from `signoff run signoff/discriminator.toml` (40 fixed-seed mismatch samples at each corner for the offset, droop and release figures, the nominal netlist for the storage and blanking figures). The droop row is judged at ss_hot only, and its figures at the other corners are printed for comparison.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| offset | offset.vos_mv, mean (mV) | 0.014 | 0.132 | 0.094 | -0.172 | |
| offset | offset.vos_mv, sigma (mV) | 0.215 | 0.300 | 0.038 | 0.256 | |
| offset | offset.vos_mv, mean -3 and +3 sigma (mV) | -0.63, 0.66 | -0.77, 1.03 | -0.02, 0.21 | -0.94, 0.60 | -2 to 2 |
| droop (stretch) | offset.droop_mv, mean (mV) | -0.265 | -0.206 | -0.025 | -0.502 | |
| droop (stretch) | offset.droop_mv, sigma (mV) | 0.244 | 0.294 | 0.027 | 0.261 | |
| droop (stretch) | offset.droop_mv, mean -3 and +3 sigma (mV) | -1.00, 0.47 | -1.09, 0.67 | -0.11, 0.06 | -1.28, 0.28 | -0.5 to 0.5 at ss_hot |
| storage | storage.residual_pct (%) | 0.056 | 0.091 | 0.057 | 0.028 | at most 1 |
| blanking | storage.out_edges | 0 | 0 | 0 | 0 | 0 |
| release | storage.release_edges, samples with an edge | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 | 0 |

The residual of the storage figure over the 40 release samples reaches 0.83 % at ss_cold (largest of 40), where the plates' common mode still settles through the feedback switches as AZ falls and mismatched input switches turn it into a differential. The storage row is judged on the nominal netlist. The droop misses its stretch limit because the first inverter's input leaks through its off short (study Storage capacitor, section Droop on the offset bench).

With `tests/faults/caz_tenfold.patch` (C_az a tenth of its size) the offset bench reads a mean of 0.66 mV and a sigma of 0.92 mV at tt (-2.10 to 3.42 mV at 3 sigma), 0.80 and 0.51 mV at ss_hot, 0.36 and 0.42 mV at ss_cold and 0.56 and 1.15 mV at ff_cold, and 5 of the 160 runs trip more than 4 mV above VTH, beyond the ramps, and give no figure. The offset row fails, so the fault is caught.

## Rows after extraction

Figures of commit 9cc406e, nominal, from `signoff sim signoff/discriminator.toml BENCH --corner CORNER --samples 0` with `-D block_layout=build/designs/discriminator/discriminator.gds` (extracted, wire resistance and capacitance) and with `--schematic` (the block netlist), after `make`. The sampled figures are from `signoff sim signoff/discriminator.toml BENCH --corner CORNER --samples 40` with the same `-D`. The whole run then judged the block netlist only, so these figures were not its verdict.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| gain | gain.a0_db (dB), extracted | 46.31 | 42.02 | 48.57 | 48.85 | at least 40 |
| | schematic | 46.56 | 42.38 | 48.16 | 49.10 | |
| noise | noise.vn_mv (mV rms), extracted | 0.076 | 0.104 | 0.074 | 0.060 | at most 0.6 |
| | schematic | 0.118 | 0.167 | 0.131 | 0.091 | |
| current | current.idd_ua (uA), extracted | 136.5 | 137.2 | 120.7 | 138.2 | at most 150 |
| | schematic | 136.8 | 137.6 | 121.0 | 138.5 | |
| delay | delay.td_ns (ns), extracted | no OUT edge | no OUT edge | no OUT edge | no OUT edge | at most 3 |
| | schematic | 2.015 | 2.242 | 2.394 | 1.921 | |
| cutoff | filter.fc_mhz (MHz), extracted | 140.9 | 115.9 | 127.1 | 164.1 | at most 300 |
| | schematic | 140.0 | 118.5 | 128.1 | 148.2 | |
| amplitude (stretch) | filter.amp_mv (mV), extracted | 11.38 | 12.81 | 12.65 | 9.94 | at least 9 |
| | schematic | 11.75 | 13.32 | 13.12 | 10.14 | |
| storage | storage.residual_pct (%), extracted | 0.246 | 0.657 | 0.759 | 0.169 | at most 1 |
| | schematic | 0.050 | 0.055 | 0.248 | 0.024 | |
| blanking | storage.out_edges, extracted and schematic | 0 | 0 | 0 | 0 | 0 |
| offset | offset.vos_mv (mV), nominal, extracted | 0.925 | 0.960 | 0.468 | 0.935 | |
| | schematic | 0.133 | 0.293 | 0.098 | -0.048 | |
| offset | offset.vos_mv, 3 sigma band of 40 samples (mV), extracted | 0.56 to 1.30 | 0.56 to 1.37 | 0.28 to 0.68 (38 runs) | 0.42 to 1.47 | -2 to 2 |
| release | storage.release_edges, samples with an edge, extracted | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 | 0 |

The sampled offset figures are from the offset bench of commit 2d679ab (gmin 1e-13). At ss_cold two of the 40 runs stop with "Timestep too small" at OUT's edge in the second ramp, on the drain piece of a dummy NMOS whose four terminals lie on VSS pieces, and give no figure; which samples stop changes from one extraction to the next, since Magic numbers the pieces anew each time. The ss_cold band is the mean and 3 sigma of the other 38, taken from their run logs. The offset row is therefore not met on the extraction: a run that gives no figure is never a pass. With the bench of commit 9cc406e (default gmin) three of the 160 runs stopped the same way.

### The whole run with the layout named

Figures of `taskset -c 0,1 signoff run signoff/discriminator.toml -D block_layout=build/designs/discriminator/discriminator.gds`, run on commit 23715a1 (the benches of that commit; the block as commit 9cc406e draws it) in a copy of the tree after `make`, on two cores. DRC (38 s), LVS (39 s) and extraction (39 s) pass, and every row is judged on the extracted netlist at its corners, the sampled rows on 40 fixed-seed samples at each corner.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit | verdict |
|---|---|---|---|---|---|---|---|
| offset | offset.vos_mv, 3 sigma band of 40 samples (mV) | 0.56 to 1.30 | 0.56 to 1.37 | 0.28 to 0.68 | 0.42 to 1.47 | -2 to 2 | met, every one of the 160 runs gave a figure |
| droop (stretch) | offset.droop_mv, 3 sigma band of 40 samples (mV) | | -0.20 to 0.15 | | | -0.5 to 0.5 at ss_hot | met |
| noise | noise.vn_mv (mV rms) | 0.076 | 0.104 | 0.074 | 0.060 | at most 0.6 | met |
| gain | gain.a0_db (dB) | 46.31 | 42.02 | 48.57 | 48.85 | at least 40 | met |
| delay | delay.td_ns (ns) | no OUT edge | no OUT edge | no OUT edge | no OUT edge | at most 3 | not measured, fails |
| current | current.idd_ua (uA, 1.2 V) | 136.5 | 137.2 | 120.7 | 138.2 | at most 150 | met |
| storage | storage.residual_pct (%) | 0.224 | 0.649 | 0.718 | 0.170 | at most 1 | met |
| cutoff | filter.fc_mhz (MHz) | 140.9 | 115.9 | 127.1 | 164.1 | at most 300 | met |
| amplitude (stretch) | filter.amp_mv (mV) | 11.38 | 12.81 | 12.65 | 9.94 | at least 9 | met |
| blanking | storage.out_edges | 0 | 0 | 0 | 0 | 0 | met |
| release | storage.release_edges, samples with an edge | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 | 0 | met |

So every row but the delay holds after extraction at the four sign-off corners, mismatch included; the delay is the subject of the study Delay of the discriminator after extraction. The storage figures differ from the table above by the 50 ps step that the storage bench had at commit 23715a1, taken back in the next commit (study Run time of the discriminator benches, section Second round). No offset run stopped this time, where the extraction of the table above lost two runs at ss_cold to "Timestep too small" at OUT's edge. Which runs stop changes with each extraction, so a later whole run may still lose one.

The run is too long for CI. The spec group alone took 3683 s (61 minutes), more than the 60 minutes that `.ci/run` has for everything: the 160 offset runs took 3439 s of ngspice and the 164 storage runs 3203 s, two at a time (medians 21.2 and 19.0 s a run), the four delay runs 275 s, the filter runs 197 s, the noise runs 112 s, the current runs 48 s and the gain runs 32 s. Part of the time the machine carried other work on its other cores. The C_az fault adds 160 more offset runs. CI therefore judged the rows on the block netlist until the extraction without wire resistance and the shorter storage bench brought the whole run within its limit (section The whole run in CI).

The faults group of the same run took 2891 s and the whole run 6576 s (110 minutes). Each fault rebuilt the cells and the block layout from its patched copy. tail_doubled is caught (the current row reads 156.2 to 194.4 uA), caz_tenfold is caught (12 of its 160 offset runs trip beyond the ramps and give no figure) and cmfb_open_lvs is caught (LVS: 41 nets in the layout, 40 in the schematic). cmfb_open_gain is not: under the patch the gain bench voids its run at 2 of 4 corners, because the held point lies more than 5 mV from the stored point, and signoff counts a void as an error of the row, not as a pass turned to a fail. The bench voids such a run because a gain read that far from the stored point is not the preamplifier's gain at its operating point. caz_tenfold_droop is not caught either (0.206 mV against the reference of 0.298 mV, see the pending list). With the layout named, the pending rows of the rows met above are reported as rows with nothing failing under them, which the CI run, then on the block netlist, still needed.

### Storage after extraction

On the layout of commit d06f333 (stage 1 loads as ten units a side, CMFB diodes of 0.5/0.5 um and tails of 2/1 um, 5 uA each) the extracted storage residual was 0.56, 1.01, 2.54 and 0.29 % at tt, ss_hot, ss_cold and ff_cold, over the row at ss_hot and ss_cold. At AZ onset the stage 1 output common mode dips by about 27 mV and settles through the CMFB loop, and the stored gates' common mode follows through C_az; the wiring capacitance of S1N, S1P and the CMFB nets slows that loop. With `studies/deck_variants.py` on the ss_cold storage run of that layout, removing the wiring capacitance of S1N, S1P and the CMFB nets gave 0.097 %, of S1N and S1P alone 1.07 %, and doubling the CMFB devices' widths in the extracted netlist 1.90 %. Commit 25d528f draws the loads as two fingered units a side in one row, which shortens S1N and S1P, and commit 9cc406e doubles the CMFB diodes and tails (10 uA a tail), which doubles the loop's transconductance at the load gates. Together they bring the residual to the figures in the table above; the loads alone were not run on this bench. The cost is about 13 uA of supply current.

### Extraction without wire resistance

The whole run extracts the block without wire resistance (`parasitics = "c"`), because an extracted run then takes about half the time (study Run time of the discriminator benches, section Third round). Every row at tt and ss_cold in both modes, from `signoff sim signoff/discriminator.toml BENCH --corner tt,ss_cold` on the layout of commit 9cc406e with the benches of commit 1e26621, and the same with a copy of the configuration set to `"rc"` (nominal runs with `--samples 0`, the offset, droop and release figures with `--samples 40`):

| row | figure | tt, without | tt, with | ss_cold, without | ss_cold, with | limit |
|---|---|---|---|---|---|---|
| offset | offset.vos_mv, 3 sigma band of 40 samples (mV) | 0.54 to 1.26 | 0.57 to 1.30 | 0.29 to 0.68 | 0.28 to 0.68 (39 runs) | -2 to 2 |
| droop (stretch, judged at ss_hot) | offset.droop_mv, 3 sigma band of 40 samples (mV) | -0.20 to -0.01 | -0.21 to -0.01 | -0.025 to -0.008 | -0.027 to -0.005 | -0.5 to 0.5 |
| noise | noise.vn_mv (mV rms) | 0.0737 | 0.0756 | 0.0727 | 0.0737 | at most 0.6 |
| gain | gain.a0_db (dB) | 46.43 | 46.31 | 48.63 | 48.57 | at least 40 |
| delay | delay.td_ns (ns) | no OUT edge | no OUT edge | no OUT edge | no OUT edge | at most 3 |
| current | current.idd_ua (uA) | 136.94 | 136.53 | 121.14 | 120.68 | at most 150 |
| storage | storage.residual_pct (%) | 0.118 | 0.246 | 0.688 | 0.759 | at most 1 |
| cutoff | filter.fc_mhz (MHz) | 152.77 | 140.88 | 134.30 | 127.06 | at most 300 |
| amplitude (stretch) | filter.amp_mv (mV) | 11.27 | 11.38 | 12.54 | 12.65 | at least 9 |
| blanking | storage.out_edges | 0 | 0 | 0 | 0 | 0 |
| release | storage.release_edges, samples with an edge | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 | 0 |

Every row keeps its verdict. The wiring resistance slows the storage loop and the filter a little, so the storage residual is lower and the cutoff higher without it, and both stay within their rows with it. The figure without resistance is the lower storage residual and the higher cutoff, so the storage row is judged slightly easier and the cutoff row slightly harder than with the resistance; the storage margin with it is still 24 % at ss_cold. With the resistance, sample 9 at ss_cold of the offset bench stopped on a time step too small 134 ns in, and the band at ss_cold is that of the other 39 runs.

### The whole run in CI

Since commit 1e26621 `make test` runs `signoff run signoff/discriminator.toml` on the drawn block, extracted without wire resistance, with the two-run storage bench. `.ci/run` on a clean clone of commit 1fcfcf5 with an empty HOME, under `taskset -c 0,1`, gave these figures (`build/signoff/discriminator/spec/values.csv` of that run):

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit | verdict |
|---|---|---|---|---|---|---|---|
| offset | offset.vos_mv, 3 sigma band of 40 samples (mV) | 0.54 to 1.26 | 0.55 to 1.34 | 0.29 to 0.68 | 0.35 to 1.42 | -2 to 2 | met, every one of the 160 runs gave a figure |
| droop (stretch) | offset.droop_mv, 3 sigma band of 40 samples (mV) | | -0.20 to 0.15 | | | -0.5 to 0.5 | met |
| noise | noise.vn_mv (mV rms) | 0.074 | 0.102 | 0.073 | 0.058 | at most 0.6 | met |
| gain | gain.a0_db (dB) | 46.43 | 42.12 | 48.63 | 49.11 | at least 40 | met |
| delay | delay.td_ns (ns) | no OUT edge | no OUT edge | no OUT edge | no OUT edge | at most 3 | pending |
| current | current.idd_ua (uA, 1.2 V) | 136.9 | 137.7 | 121.1 | 138.6 | at most 150 | met |
| storage | storage.residual_pct (%) | 0.118 | 0.365 | 0.688 | 0.086 | at most 1 | met |
| cutoff | filter.fc_mhz (MHz) | 152.8 | 127.4 | 134.3 | 152.2 | at most 300 | met |
| amplitude (stretch) | filter.amp_mv (mV) | 11.27 | 12.72 | 12.54 | 9.81 | at least 9 | met |
| blanking | storage.out_edges | 0 | 0 | 0 | 0 | 0 | met |
| release | storage.release_edges, samples with an edge | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 | 0 | met |
| area (stretch) | bounding box (um2) | 17,562 | | | | at most 3,600 | missed |

Every row but the delay is met on the extraction at the four sign-off corners, mismatch included, and the delay stays on the pending list. The whole run took 3134 s (52 minutes) within the 60 minutes of `.ci/run`:

| stage | time (s) |
|---|---|
| install | 8 |
| build (`make`) | 93 |
| pytest | 415 |
| own checks | 10 |
| primitives sign-off | 25 |
| area table | 1 |
| discriminator sign-off | 2577 |
| unbound figures | 5 |
| total | 3134 |

In the discriminator sign-off DRC took 23 s, LVS 17 s and extraction 17 s, the spec group 1456 s and the faults group 1121 s. The faults group runs each fault's rows with one job, so the C_az fault's 160 offset runs ran one after another and set the group's time: caz_tenfold took 1120 s from its patch to its verdict, 1085 s of it in the offset row, while tail_doubled (53 s), caz_tenfold_droop (61 s), cmfb_open_gain (90 s) and cmfb_open_lvs (107 s) ran on the other core. tail_doubled is caught by the current row (160.8 to 197.0 uA), caz_tenfold by the offset row (9 of its 160 runs give no figure), cmfb_open_lvs by LVS (41 nets in the layout, 40 in the schematic) and cmfb_open_gain by the gain row (-68.0 to -13.3 dB). caz_tenfold_droop is not caught and stays on the pending list.

## Storage from a firing comparator

Stage 2 runs open loop during storage, and the first inverter's short stores S2OUT's level on the coupling capacitor as the feedback phase ends. S2OUT is a node of high resistance that carries the coupling capacitor and its wiring, so where it ends after 10 ns depends on where it began. A pulse arriving just before AZ rises leaves it at its upper rail, and a comparator at rest at its lower rail. In the same way the stage 1 outputs, saturated one way or the other, kick the stage 1 gates as the feedback switches close. Two changes let a storage complete from either state.

- Reset of S2OUT. RST shorts S2OUT to S2DIODE through a 2/0.3 um NMOS in the stage 2 cell from AZ rising until RSTDELAYB rises. RSTDELAY is AZ inverted by a starved inverter, whose pull-down runs through the hold delay's 5 uA sink, which the hold delay needs only while AZ is low. The 3 x 3 um MIM of `disc_rcap` loads RSTDELAY together with its wiring, and a NOR of AZB and RSTDELAYB makes the pulse. S2OUT then starts from stage 2's balanced point whichever rail it left, and moves in the rest of the phase only by stage 2's offset times its gain.
- Input gates a quarter wider. The storage time constant at ss_cold is set mostly by C_az and the input gates, and it could not take up the stage 1 gates' kick within the phase. The gate units are 10/0.13 um NMOS and 20/0.13 um PMOS (two a device) instead of 8 and 16 um.

Two rows of our own hold the block to this (README, section Block layout): `offset_after_pulse` stores 6 ns into a test pulse of 58.9 mV, twice the paper's amplitude, and `storage_rising` steps VTH upwards after a subtraction phase of 20 ns in which the comparator fires. Figures of `signoff run signoff/discriminator.toml` on a copy of the tree of commit 0feae58 (extracted block, 40 fixed-seed samples where given):

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| offset_after_pulse | offset.vos_mv after the pulse, 3 sigma band of 40 samples (mV) | | -0.06 to 1.62 | | | -2 to 2 |
| offset | offset.vos_mv, 3 sigma band of 40 samples (mV) | 0.09 to 0.70 | 0.14 to 1.16 | 0.13 to 0.62 | -0.23 to 0.64 | -2 to 2 |
| storage_rising | storage.residual_pct, VTH rising (%) | 0.048 | 0.020 | 0.165 | 0.003 | at most 1 |
| storage | storage.residual_pct, VTH falling (%) | 0.087 | 0.050 | 0.035 | 0.069 | at most 1 |

After the pulse the offset's mean at ss_hot is 0.78 mV with a sigma of 0.28 mV, against 0.65 and 0.17 mV from the operating point. About 0.11 mV of the difference is the pulse's tail on IN, which reaches G1P through 1.24 fF of wiring while the gates float: sample 1 gives 0.495 mV, and 0.385 mV with those capacitors removed (`python3 studies/deck_variants.py RUN OUT cdropx:G1P/IN` on that sample's run folder of the same run). The rest was not split up.

The changes cost a little elsewhere. On the block netlist the delay is 2.094, 2.324, 2.437 and 1.998 ns at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/discriminator.toml delay --schematic --corner tt,ss_hot,ss_cold,ff_cold`, commit 0feae58), 2 to 4 % longer than before, from the switch's capacitance on S2OUT and S2DIODE and the wider gates on FILT. The filter's amplitude at ff_cold is 9.63 mV on the extraction, where the stretch row asks 9 mV. The block outline is 145.6 by 143.5 um (README, section Block layout, area table).

## Release of the hold

OUT is held low until HOLD falls, after the hold delay's sink has discharged XCHOLD. From AZ's last fall to HOLD's last fall through mid-rail the release takes these times in the storage bench's release run. They come from `signoff sim signoff/discriminator.toml storage --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, with and without `--schematic`, and `python3 studies/deck_variants.py RUN OUT --probe PROBE` on each run folder, where the probe measures `trig v(az) val=VDD/2 fall=LAST targ v(xdut.hold) val=VDD/2 fall=LAST` (commit 0feae58).

| netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| block netlist (ns) | 6.09 | 6.61 | 7.99 | 5.39 |
| drawn block, extracted (ns) | 7.90 | 8.84 | 10.99 | 6.86 |

The wiring of the delay's nodes makes the release later on the drawn block, by up to 3 ns at ss_cold, so OUT is dead for up to 11 ns after each storage. The benches start their ramps and windows 20 ns after AZ falls.

## Preamplifier sized for speed

With the signal path's wiring budget attached (bench `delay_budget`: S1N, S1P and S2OUT 4 fF each, S2DIODE and INV1OUT 3 fF and INV1 2 fF, from each net to ground) the block netlist gives 2.915 ns at ss_cold, over the 2.7 ns that the plan sets for the signal core before layout. We tried the levers below on the block netlist of commit 3466ffb with `python3 studies/preamp_sizing.py NAME LEVERS`, which writes the variant netlist under `build/preamp_sizing/NAME` and runs `signoff sim` on it. Each line gives the delay with the budget at ss_cold, the gain at ss_hot and the storage residual at ss_cold, nominal, on the schematic.

| levers | delay_budget.td_ns at ss_cold (ns) | gain.a0_db at ss_hot (dB) | storage.residual_pct at ss_cold (%) |
|---|---|---|---|
| none (the present sizing) | 2.915 | 42.38 | 0.248 |
| `stage1_length=0.3` | 2.697 | 42.00 | 0.318 |
| `rhpf_length=2` | 2.656 | 42.38 | 0.229 |
| `cancel=2` | 2.715 | 42.38 | 0.259 |
| `cmfb=0.2/0.2` | 4.634 | 43.56 | 0.315 |
| `stage1_length=0.3 cmfb=0.4/0.2` | 2.845 | 42.45 | 0.089 |
| `stage1_length=0.3 cmfb=0.2/0.2` | 3.685 | 43.18 | 0.289 |
| `stage1_length=0.25 cmfb=0.4/0.2` | 2.874 | 42.20 | 0.333 |
| `stage1_length=0.25 cmfb=0.2/0.2` | 3.669 | 42.86 | 0.694 |
| `stage1_length=0.3 rhpf_length=2` | 2.456 | 42.00 | 0.286 |
| `stage1_length=0.3 cmfb=0.4/0.2 rhpf_length=2` | 2.577 | 42.45 | 0.046 |
| `stage1_length=0.3 cmfb=0.4/0.2 rhpf_length=2 cancel=2` (the plan's set) | 2.470 | 42.45 | 0.053 |
| `stage1_length=0.3 rhpf_length=2 cancel=2` (kept) | 2.344 | 42.00 | 0.292 |

`stage1_length=L` sets the stage 1 pair and loads to a channel length of L um with W/L kept, `cmfb=W/L` sets every CMFB sense and reference unit, `rhpf_length=F` makes R_HPF F times as long, and `cancel=C` adds the release-step cancellation with a C fF MIM (section Release step below).

- Stage 1's length is the lever. At 0.3 um it takes 0.22 ns off at ss_cold for 0.4 dB of gain at ss_hot.
- Twice R_HPF takes 0.26 ns off alone and 0.24 ns with stage 1 at 0.3 um. The filter's corner moves down and FILT keeps more of the pulse (filter.amp_mv at ss_cold 17.49 mV with the kept set against 13.12 mV, from `python3 studies/preamp_sizing.py base_filter --benches "filter:C,noise:C"` at the same commit).
- The cancellation takes 0.20 ns off alone and 0.11 ns with the other two, because INV1 then rests nearer its switching point.
- The probe's figure of 2.571 ns with shorter CMFB devices was not reproduced. In our runs the CMFB devices at 0.4/0.2 um make stage 1 at 0.3 um slower (2.845 against 2.697 ns), and at 0.2/0.2 um slower still. They lower the storage residual on the schematic, but on the extraction of the present layout they raise it over the row (below), so the CMFB devices keep 1/0.5 um.
- Stage 1 at 0.25 um was run with the CMFB lever only, and gave no more speed than 0.3 um.

The kept set, `stage1_length=0.3 rhpf_length=2 cancel=2`, gives 2.344 ns at ss_cold, 0.126 ns faster than the plan's set and 0.356 ns inside the target.

### Storage residual on the extraction

The storage residual bounds how short stage 1 may be, so the new lengths were also put into the extraction of the present layout. `python3 studies/deck_variants.py RUN OUT TRANSFORMS` with `lscale:DRAIN,GATE*F`, which scales w, ad, as and l of the extracted devices with that drain and gate (both source-drain orders listed, so that every finger is caught), ran on the storage runs of `signoff sim signoff/discriminator.toml storage --corner tt,ss_cold` at commit 3466ffb (extraction without wire resistance). The wiring stays as drawn for the present lengths.

| variant | transforms | ss_cold (%) | tt (%) |
|---|---|---|---|
| present | none | 0.688 | 0.118 |
| stage 1 pair and loads at 0.3 um | `lscale` 0.6 on S1N,G1P, TAIL1,G1P, S1P,G1N, TAIL1,G1N, S1N,CMFB, S1P,CMFB and VDD,CMFB | 0.698 | 0.135 |
| CMFB sense and reference at 0.4/0.2 um | `lscale` 0.4 on CMSENSE,S1N, CMSENSE,S1P and CMFB,VCM | 1.229 | not run |
| both | all of the above | 1.086 | not run |

Stage 1 at 0.3 um leaves the residual within the row with 30 % to spare at ss_cold. The shorter CMFB devices put it over the row, which is why the kept set leaves them out.

### The kept sizing on the block netlist

Every row at the four corners, from `python3 studies/preamp_sizing.py candB_full stage1_length=0.3 rhpf_length=2 cancel=2 --benches "delay_budget:C,delay:C,gain:C,noise:C,current:C,filter:C,offset_probe:C+ff_hot_low,offset*40:C,storage*40:C" --probe offset=studies/preamp_probe/hold_drift.txt` with C the four corners joined by `+`, at commit 3466ffb (schematic; offset, droop, storage and release with 40 mismatch samples at every corner):

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| (target) | delay_budget.td_ns (ns) | 1.932 | 2.093 | 2.344 | 1.858 | at most 2.7 |
| delay | delay.td_ns (ns) | 1.591 | 1.719 | 1.954 | 1.536 | at most 3 |
| gain | gain.a0_db (dB) | 46.33 | 42.00 | 48.02 | 49.13 | at least 40 |
| noise | noise.vn_mv (mV rms) | 0.132 | 0.184 | 0.142 | 0.103 | at most 0.6 |
| current | current.idd_ua (uA, 1.2 V) | 133.3 | 134.4 | 115.7 | 134.7 | at most 150 |
| cutoff | filter.fc_mhz (MHz) | 64.7 | 54.7 | 59.9 | 71.1 | at most 300 |
| amplitude (stretch) | filter.amp_mv (mV) | 16.13 | 17.63 | 17.49 | 14.52 | at least 9 |
| offset | offset.vos_mv, 40 samples (mV) | -0.85 to -0.16 | -0.98 to -0.32 | -0.82 to -0.245 | -0.86 to -0.04 | 3 sigma within -2 to 2 |
| droop (stretch) | offset.droop_mv, 40 samples (mV) | -0.14 to -0.04 | -0.02 to 0.43 | -0.020 to -0.005 | -0.40 to -0.13 | 3 sigma within -0.5 to 0.5 |
| storage | storage.residual_pct, nominal (%) | 0.054 | 0.012 | 0.292 | 0.032 | at most 1 |
| blanking | storage.out_edges | 0 | 0 | 0 | 0 | 0 |
| release | storage.release_edges, samples with an edge | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 | 0 |

Every row is met. The worst 3 sigma figures are -0.89 mV of offset and -0.43 mV of droop, both at ff_cold. R_HPF at twice the length halves the filter's cutoff (140.0, 118.5, 128.1 and 148.2 MHz for the present sizing in the base_filter run), and vn_mv is 0.011 to 0.017 mV higher than the present sizing's 0.118, 0.167, 0.131 and 0.091 mV in the same run. The storage row is judged on the nominal run. Of the 40 mismatch samples at ss_cold the largest residual is 1.061 %, where the present sizing gives 1.084 % (`python3 studies/preamp_sizing.py base_storage40 --benches "storage*40:ss_cold"`, same commit).

### Release step

The first inverter's short is an NMOS, so as AZFB falls it pulls INV1 down by its channel charge and gate overlap. A 2 fF MIM into INV1 from AZFBB, the feedback phase inverted by an inverter of 0.5/0.13 um NMOS and 1/0.13 um PMOS, takes part of that step back as AZFBB rises. There is no dummy switch on INV1, because a dummy's gate on for the whole hold leaks into INV1 (design review, DR-16). The table gives INV1's level 50 ns after the first ramp ends (`inv1_rest`) and its drift from there to the start of the second ramp 90 us later (`inv1_drift_mv`), from the probe `studies/preamp_probe/hold_drift.txt` on the offset bench, nominal, in the run above and in `python3 studies/preamp_sizing.py base_probe --benches "offset_probe:C+ff_hot_low" --probe offset=studies/preamp_probe/hold_drift.txt` for the present sizing. ff_hot_low is ff at 1.08 V and 125 C, where the off short leaks most.

| corner | present, rest (V) | present, drift (mV) | kept, rest (V) | kept, drift (mV) |
|---|---|---|---|---|
| tt | 0.162 | 20.3 | 0.292 | 10.6 |
| ss_hot | 0.238 | 13.8 | 0.348 | 1.9 |
| ss_cold | 0.193 | 2.0 | 0.305 | 1.1 |
| ff_cold | 0.078 | 72.6 | 0.224 | 43.4 |
| ff_hot_low | 0.175 | 157.2 | 0.250 | 85.0 |

The cancellation lifts INV1's rest by 0.08 to 0.15 V and about halves its drift over the hold. At ff_hot_low INV1 ends the hold at 0.335 V, below the inverter's switching point of 0.49 to 0.60 V, and the chain stays quiet to the end of the hold at every corner: the offset bench voids a run whose OUT is high before the second ramp, and no run was voided, mismatch samples included. No rest-depth limit was tried.

### Drawn in the present floorplan

The new sizing was to land in the discriminator's own requests only if every row met before still holds on the extraction of the present floorplan. We drew it as a study: the second block's request below, named `discriminator`, built with `python3 -m genmatch block --layout` under `build/`, and judged with `signoff run` on a copy of `signoff/discriminator.toml` without its faults whose block layout and schematic name that build (commit 3466ffb). With the second block's own slots the build stops with `net AZFBB cannot be routed`. Two placements of the same slot rows route, pass DRC and LVS, and give these figures on the extraction:

| row | placement a | placement b | present block (limit) |
|---|---|---|---|
| gain at ss_hot (dB) | 38.88, missed | 41.29 | 42.12 (at least 40) |
| delay (ns) | 3.06 to 5.27, missed | 3.56 to 5.38, missed | no OUT edge (at most 3) |
| storage at ss_cold (%) | 0.704 | 1.139, missed | 0.688 (at most 1) |
| release, samples with an edge | 3 of 160, missed | 3 of 160, missed | 0 of 160 (0) |
| offset, runs voided by OUT high before the ramp | 3 of 160 | 4 of 160 | none |
| noise, current, cutoff, blanking | met | met | met |

Placement a has the cancelling cell at the end of the second row after the logic cells, and placement b also puts the pairs' cell beside the capacitor cell with the feedback cell after it. A third placement with the feedback cell above the pairs gave 40.28 dB at ss_hot and lost the delay's OUT edge at ss_cold, and was not run further. The figures for the present block are those of section The whole run in CI.

- In placement a G1P and G1N run from the capacitor cell in the third row to the pairs in the first. With their wiring capacitance removed (`deck_variants.py` with `cdrop:G1P,G1N` on the ss_hot gain run) the gain is 42.04 dB, the schematic's figure, so the wire divides the signal with C_az.
- INV1 carries 15.3 fF of wiring in placement b, against its budget of 2 fF. Sample 25 at ss_cold, one of the voided offset runs, rests at 0.487 V (the same probe through `deck_variants.py`), which is at the inverter's switching point, where the kept sizing rests at 0.305 V on the schematic.

So rows met before are missed on both drawings, and the new sizing stays in the second block request below until the signal core holds the wiring of G1P, G1N and INV1 (genmatch architecture, section Signal core). OUT does cross on the extraction of both drawings, where the present block gives no edge.

## The second block

The block request `discriminator_next.yaml` (block `discriminator_next`) holds the kept sizing. The stage 1 pair and loads are at 0.3 um with W/L kept, R_HPF is twice as long, and a 2 fF MIM from AZFBB into INV1 cancels the short's release step. `make` writes the block's netlist beside the first one. The block is not drawn, so its slots only keep each cell near its place in the first block, and with them the block router cannot route AZFBB (section Drawn in the present floorplan).

Row cells hold one device type and one channel length, so the new lengths move devices between cells. The unchanged cells `disc_n1`, `disc_caps`, `disc_n013_gates`, `disc_p013_gates` and `disc_rcap` are reused as they are.

| cell | groups (matched in bold) | taken from |
|---|---|---|
| `next_n03` | **stage 1 pair** (two units of 3.6/0.3 um with two fingers a side), **stage 2 pair**, the reset of S2OUT | the pair of `disc_n05` at its new length, joined to `disc_n03` |
| `next_n05` | **feedback switches**, **CMFB pairs**, the first inverter's short | the rest of `disc_n05`, all still at 0.5 um |
| `next_p03` | **stage 1 loads** (two units of 2.7/0.3 um with two fingers a side) | `disc_p05` |
| `next_p05` | **CMFB diodes**, **stage 2 mirror** | the rest of `disc_p05`, both still at 0.5 um |
| `next_rhpf` | R_HPF, Rppd 2 um wide and 40 um long | `disc_rhpf` |
| `next_n013_logic`, `next_p013_logic` | the groups of `disc_n013_logic` and `disc_p013_logic`, reset pulse included, with the cancelling inverter as one more unit of the 0.5 um NMOS group and of the 1 um PMOS group | `disc_n013_logic`, `disc_p013_logic` |
| `next_cancel` | the cancelling MIM, 1.15 x 1.15 um | new |

Matched groups keep their patterns and dummies, and the twins are those of the first block. S1N and S1P are twins in every cell where they reach a matched group (`next_n03`, `next_n05` and `next_p03`), and G1P and G1N in `next_n03` and `next_n05`. Each cell declares the currents that the first block's cells declare for the same nets. AZFBB carries 50 uA in the logic cells, as AZB does, whose inverter has the same sizes, and 10 uA in `next_cancel`, as INV1 does in the capacitor cell.

The cancelling MIM cannot join `disc_caps`. That cell holds the coupling capacitor with its top plate on INV1, and a capacitor group's top plate is a net that no other group shares and no bottom plate joins (README, section Row cells). The request validation therefore refuses a cancelling group in that cell whichever plate faces INV1. In a cell of its own the MIM has its top plate on INV1, as the coupling capacitor has, so that the substrate capacitance of its bottom plate and via stack loads AZFBB, which the inverter drives, and not INV1. The kit's netlist gives the top plate first, so this is also the orientation that the study simulated. A plate of 1.15 x 1.15 um holds 1.32 um2 of MIM, just above the kit's minimum of 1.3 um2 a device (MIM.f).

The second block has 171 units, 22 of them dummies: 83 NMOS, 44 PMOS, 21 MIM capacitors and one Rppd resistor besides the dummies. `tests/test_discriminator_next.py` flattens its netlist and the study's variant of the first block netlist to their devices and holds every device that is not a dummy to the same model, nets and sizes.

`signoff/discriminator.toml` names `discriminator_next` as a cell with its schematic and without a layout, and its bench `delay_budget` runs on it. DRC, LVS and extraction note the block as not laid out and leave it out, and the eight new cells pass DRC and LVS on their own. The bench with the wiring budget attached, from `signoff sim signoff/discriminator.toml delay_budget --schematic --corner tt,ss_hot,ss_cold,ff_cold` at commit 0feae58:

| figure | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| delay_budget.td_ns (ns) | 1.991 | 2.152 | 2.390 | 1.917 | at most 2.7 |
| delay_budget.amp_mv (mV) | 15.74 | 17.19 | 17.10 | 14.19 | |

These are 0.05 to 0.06 ns longer than the study's figures for the same levers above, which were run at commit 3466ffb, before the reset of S2OUT and the wider input gates (section Storage from a firing comparator). The other benches instantiate the first block. The second block's other figures are those of the variant in the study at commit 3466ffb, and were not run again with the reset.
