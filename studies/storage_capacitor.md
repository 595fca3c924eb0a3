# Storage capacitor

C_az is stored on the top plates (PLATEP, PLATEN) through the input gates while stage 1 sits in unity feedback through its NMOS feedback switches. This note sizes C_az against the storage time, kT/C, charge injection, droop and area. The study is `studies/storage_capacitor.py` and `tests/test_storage_capacitor_study.py` holds its hand formulas to known values and its hand tau to the simulated tau.

## Method

- Storage time. The plan's tau = C (1/gm + R_in)(1 + R_fb/R_out) (the plan, section Circuit, and design review, DR-8). C is C_az plus the pair's gate (cgg) and the S1N node. R_in is the VTH transmission gate (two units of NMOS 8/0.13 um and PMOS 16/0.13 um), R_fb the feedback NMOS (two units of 2/0.5 um) and R_out the pair and loads on S1N. Each value is read from the kit's PSP instances in a storage-phase operating point of the block netlist at the process and temperature of the row (gds of the switches at their own voltages, gm and gds of the pair). The same run then steps VTH by 15.3 mV during a long storage phase. The simulated tau is fitted to ln of the residual of (v(platep)-v(g1p))-(v(platen)-v(g1n)) from 1 ns after the step until 0.2 % is left, and the residual after 10 ns is read directly.
- kT/C. sqrt(kT/C_node) per side at the gate, where C_node is the floating gate node (C_az, gate, feedback switch drain and the pair's overlap times the stage 1 gain). At FILT the differential figure is sqrt(2 kT C_node)/C_az.
- Charge injection. The feedback switch opens first. By hand, half its channel charge (Cox (Vgs - Vth)) plus its overlap over the rest of the gate edge lands on C_node. The input gates open later onto a floating gate node, so their charge does not reach the stored differential. In simulation AZ falls with FILT = VTH = VCM, and the change of v(g1p)-v(g1n) from before the edge to 30 ns after it is divided by the simulated FILT-to-gate ratio (a 1 mV FILT step) to give the offset at FILT. Mismatch is eight fixed-seed samples (seeds 1 to 8, `.options seed`) with the kit's mismatch libraries (mos, cap and res). The hand sigma uses only the feedback switch threshold (3.9 mV um from the kit's mismatch library).
- Droop. A 90 us transient of the block took more than ten minutes, so leakage is taken at the held subtraction point instead: G1P, G1N and INV1 are held through 100 MOhm as in the gain bench, FILT 4 mV below VTH, the gates moved by 0.75 of that and INV1 by 0.8 of stage 2's swing. The hold currents are the leakage of each node. The gates' droop at FILT is (I_p - I_n) 90 us / C_az, and INV1's is I 90 us / (C_cc A), with A the gain from FILT to S2OUT from the same run. Leakage mismatch is eight kit mismatch samples. The kit varies threshold and mobility only, not gate tunnelling, which is most of the 3.2 pA per gate at ss_hot, so the last column also gives the bound of one gate's whole leakage.
- Area. The plan's 43.7 um2 site for a 4 um plate (2.61 um of spacing) for both C_az, and the disc_caps cell as genmatch builds it with each candidate's rows.

Candidates are 4, 6, 8 and 12 plates of 6.5 x 6.5 um per side (258, 386, 515 and 773 fF at tt).

## Results

The tables were printed by `python3 studies/storage_capacitor.py` (defaults: units 4,6,8,12, eight injection and eight leakage samples) at commit e4f2ec7, after `make -j2 cells`, in about 10 minutes on two ngspice runs at a time.

### Storage time, hand against the block netlist

| units | C_az (fF) | process | T (C) | R_in (kOhm) | R_fb (kOhm) | gm (mS) | R_out (kOhm) | C (fF) | tau hand (ns) | tau sim (ns) | sim against hand | left at 10 ns, hand (%) | left at 10 ns, sim (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 258 | tt | -40 | 0.432 | 1.473 | 0.652 | 30.6 | 300 | 0.617 | 0.553 | -10% | 9.2e-06 | 0.00022 |
| 4 | 258 | tt | 27 | 0.293 | 1.685 | 0.565 | 30.6 | 299 | 0.651 | 0.597 | -8% | 2.1e-05 | -6.9e-05 |
| 4 | 258 | tt | 125 | 0.199 | 2.108 | 0.459 | 30.7 | 299 | 0.760 | 0.694 | -9% | 0.00019 | -0.00027 |
| 4 | 283 | ss | -40 | 2.184 | 9.921 | 0.619 | 32.2 | 324 | 1.613 | 0.800 | -50% | 0.2 | -0.33 |
| 4 | 283 | ss | 27 | 1.078 | 6.774 | 0.536 | 32.0 | 324 | 1.153 | 0.691 | -40% | 0.017 | -0.084 |
| 4 | 283 | ss | 125 | 0.528 | 5.438 | 0.438 | 31.9 | 324 | 1.067 | 0.758 | -29% | 0.0085 | -0.028 |
| 4 | 232 | ff | -40 | 0.125 | 0.696 | 0.691 | 28.8 | 275 | 0.444 | 0.470 | +6% | 1.6e-08 | 0.0022 |
| 4 | 232 | ff | 27 | 0.108 | 0.891 | 0.595 | 29.0 | 274 | 0.505 | 0.526 | +4% | 2.6e-07 | 0.0021 |
| 4 | 232 | ff | 125 | 0.096 | 1.257 | 0.481 | 29.1 | 275 | 0.623 | 0.625 | +0% | 1.1e-05 | 0.0022 |
| 6 | 386 | tt | -40 | 0.432 | 1.473 | 0.652 | 30.6 | 429 | 0.883 | 0.805 | -9% | 0.0012 | 0.0011 |
| 6 | 386 | tt | 27 | 0.293 | 1.685 | 0.565 | 30.6 | 428 | 0.932 | 0.863 | -7% | 0.0022 | 0.00072 |
| 6 | 387 | tt | 125 | 0.199 | 2.108 | 0.459 | 30.7 | 428 | 1.088 | 1.000 | -8% | 0.01 | 0.004 |
| 6 | 424 | ss | -40 | 2.184 | 9.921 | 0.619 | 32.2 | 466 | 2.316 | 1.241 | -46% | 1.3 | -0.47 |
| 6 | 425 | ss | 27 | 1.078 | 6.774 | 0.536 | 32.0 | 465 | 1.658 | 1.077 | -35% | 0.24 | -0.18 |
| 6 | 425 | ss | 125 | 0.528 | 5.438 | 0.438 | 31.9 | 466 | 1.533 | 1.162 | -24% | 0.15 | -0.038 |
| 6 | 348 | ff | -40 | 0.125 | 0.696 | 0.691 | 28.8 | 392 | 0.631 | 0.655 | +4% | 1.3e-05 | 0.0032 |
| 6 | 348 | ff | 27 | 0.108 | 0.891 | 0.595 | 29.0 | 390 | 0.719 | 0.735 | +2% | 9.2e-05 | 0.0034 |
| 6 | 349 | ff | 125 | 0.096 | 1.257 | 0.481 | 29.1 | 391 | 0.887 | 0.876 | -1% | 0.0013 | 0.0052 |
| 8 | 515 | tt | -40 | 0.432 | 1.473 | 0.652 | 30.6 | 557 | 1.148 | 1.057 | -8% | 0.016 | 0.0078 |
| 8 | 515 | tt | 27 | 0.293 | 1.685 | 0.565 | 30.6 | 557 | 1.212 | 1.129 | -7% | 0.026 | 0.014 |
| 8 | 516 | tt | 125 | 0.199 | 2.108 | 0.459 | 30.7 | 557 | 1.415 | 1.306 | -8% | 0.085 | 0.045 |
| 8 | 566 | ss | -40 | 2.184 | 9.921 | 0.619 | 32.2 | 607 | 3.019 | 1.685 | -44% | 3.6 | 0.1 |
| 8 | 566 | ss | 27 | 1.078 | 6.774 | 0.536 | 32.0 | 607 | 2.162 | 1.465 | -32% | 0.98 | -0.031 |
| 8 | 566 | ss | 125 | 0.528 | 5.438 | 0.438 | 31.9 | 607 | 1.998 | 1.570 | -21% | 0.67 | 0.16 |
| 8 | 465 | ff | -40 | 0.125 | 0.696 | 0.691 | 28.8 | 508 | 0.818 | 0.837 | +2% | 0.00049 | 0.0051 |
| 8 | 465 | ff | 27 | 0.108 | 0.891 | 0.595 | 29.0 | 507 | 0.933 | 0.940 | +1% | 0.0022 | 0.0075 |
| 8 | 465 | ff | 125 | 0.096 | 1.257 | 0.481 | 29.1 | 507 | 1.150 | 1.124 | -2% | 0.017 | 0.018 |
| 12 | 773 | tt | -40 | 0.432 | 1.473 | 0.652 | 30.6 | 815 | 1.678 | 1.560 | -7% | 0.26 | 0.16 |
| 12 | 773 | tt | 27 | 0.293 | 1.685 | 0.565 | 30.6 | 814 | 1.774 | 1.660 | -6% | 0.36 | 0.24 |
| 12 | 773 | tt | 125 | 0.199 | 2.108 | 0.459 | 30.7 | 815 | 2.069 | 1.917 | -7% | 0.8 | 0.52 |
| 12 | 849 | ss | -40 | 2.184 | 9.921 | 0.619 | 32.2 | 890 | 4.426 | 3.003 | -32% | 10 | 3.8 |
| 12 | 849 | ss | 27 | 1.078 | 6.774 | 0.536 | 32.0 | 890 | 3.170 | 2.451 | -23% | 4.3 | 1.8 |
| 12 | 849 | ss | 125 | 0.528 | 5.438 | 0.438 | 31.9 | 890 | 2.930 | 2.487 | -15% | 3.3 | 1.8 |
| 12 | 697 | ff | -40 | 0.125 | 0.696 | 0.691 | 28.8 | 740 | 1.192 | 1.198 | +1% | 0.023 | 0.029 |
| 12 | 697 | ff | 27 | 0.108 | 0.891 | 0.595 | 29.0 | 739 | 1.361 | 1.347 | -1% | 0.065 | 0.061 |
| 12 | 697 | ff | 125 | 0.096 | 1.257 | 0.481 | 29.1 | 740 | 1.677 | 1.616 | -4% | 0.26 | 0.19 |

### kT/C and charge injection, 8 mismatch samples per corner

| units | corner | kT/C per side at the gate (mV) | kT/C differential at FILT (mV) | injected per side, hand (mV) | injected per side, sim (mV) | FILT to gate, hand | FILT to gate, sim | injection sigma at FILT, hand (mV) | offset mean (mV) | offset sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | tt | 0.101 | 0.226 | -13.66 | -17.85 | 0.631 | 0.628 | 0.200 | +0.030 | 0.147 | 0.472 |
| 4 | ss_hot | 0.116 | 0.236 | -9.69 | -11.29 | 0.695 | 0.690 | 0.175 | +0.002 | 0.093 | 0.282 |
| 4 | ss_cold | 0.085 | 0.189 | -6.78 | -9.23 | 0.637 | 0.631 | 0.176 | -0.007 | 0.054 | 0.169 |
| 4 | ff_cold | 0.089 | 0.220 | -18.74 | -30.20 | 0.571 | 0.566 | 0.232 | +0.163 | 0.282 | 1.007 |
| 6 | tt | 0.088 | 0.173 | -10.38 | -12.06 | 0.720 | 0.718 | 0.134 | +0.012 | 0.066 | 0.208 |
| 6 | ss_hot | 0.100 | 0.183 | -7.19 | -7.57 | 0.773 | 0.770 | 0.117 | -0.005 | 0.041 | 0.128 |
| 6 | ss_cold | 0.074 | 0.145 | -5.14 | -6.22 | 0.724 | 0.720 | 0.117 | -0.007 | 0.025 | 0.081 |
| 6 | ff_cold | 0.078 | 0.167 | -14.58 | -20.26 | 0.666 | 0.663 | 0.154 | +0.082 | 0.126 | 0.460 |
| 8 | tt | 0.079 | 0.144 | -8.37 | -9.18 | 0.774 | 0.772 | 0.100 | +0.030 | 0.113 | 0.368 |
| 8 | ss_hot | 0.089 | 0.154 | -5.72 | -5.79 | 0.820 | 0.817 | 0.088 | +0.012 | 0.073 | 0.232 |
| 8 | ss_cold | 0.067 | 0.121 | -4.14 | -4.73 | 0.778 | 0.774 | 0.088 | +0.001 | 0.043 | 0.131 |
| 8 | ff_cold | 0.071 | 0.138 | -11.93 | -15.63 | 0.727 | 0.725 | 0.116 | +0.109 | 0.235 | 0.815 |
| 12 | tt | 0.067 | 0.113 | -6.04 | -6.18 | 0.837 | 0.836 | 0.067 | +0.021 | 0.080 | 0.261 |
| 12 | ss_hot | 0.075 | 0.122 | -4.06 | -3.88 | 0.872 | 0.870 | 0.058 | +0.006 | 0.049 | 0.153 |
| 12 | ss_cold | 0.056 | 0.095 | -2.98 | -3.18 | 0.840 | 0.838 | 0.059 | +0.000 | 0.030 | 0.091 |
| 12 | ff_cold | 0.061 | 0.108 | -8.75 | -10.46 | 0.799 | 0.799 | 0.077 | +0.069 | 0.160 | 0.550 |

### Droop over 90 us, leakage from 8 mismatch samples

| units | corner | leakage per gate (pA) | per gate over 90 us (mV) | gate leakage mismatch, sigma (pA) | INV1 leakage (pA) | FILT to S2OUT (dB) | INV1 at FILT (mV) | droop mean at FILT (mV) | droop sigma (mV) | abs(mean) + 3 sigma (mV) | one gate's whole leakage at FILT (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | ss_hot | 3.24 | 0.716 | 0.014 | -0.233 | 41.8 | -0.0078 | -0.0066 | 0.0048 | 0.0210 | 1.030 |
| 4 | ff_hot | 19.89 | 4.883 | 0.126 | +1.858 | 41.7 | +0.0768 | +0.0889 | 0.0525 | 0.2462 | 7.704 |
| 6 | ss_hot | 3.24 | 0.531 | 0.014 | -0.233 | 41.8 | -0.0078 | -0.0070 | 0.0033 | 0.0169 | 0.687 |
| 6 | ff_hot | 19.89 | 3.708 | 0.126 | +1.858 | 41.7 | +0.0768 | +0.0848 | 0.0369 | 0.1955 | 5.136 |
| 8 | ss_hot | 3.24 | 0.422 | 0.014 | -0.233 | 41.8 | -0.0078 | -0.0072 | 0.0025 | 0.0148 | 0.515 |
| 8 | ff_hot | 19.89 | 2.989 | 0.126 | +1.858 | 41.7 | +0.0768 | +0.0828 | 0.0294 | 0.1710 | 3.852 |
| 12 | ss_hot | 3.24 | 0.300 | 0.014 | -0.233 | 41.8 | -0.0078 | -0.0074 | 0.0018 | 0.0128 | 0.343 |
| 12 | ff_hot | 19.89 | 2.153 | 0.126 | +1.858 | 41.7 | +0.0768 | +0.0808 | 0.0223 | 0.1478 | 2.568 |

### Area

| units per side | C_az at tt (fF) | both C_az in plan sites (um2) | disc_caps cell as built (um2) | cell against 8 units (um2) |
|---|---|---|---|---|
| 4 | 258 | 664 | 1686 | -966 |
| 6 | 386 | 996 | 2044 | -608 |
| 8 | 515 | 1328 | 2652 | +0 |
| 12 | 773 | 1992 | 3869 | +1217 |

A negative residual is an overshoot. At ss the loop rings, so the hand tau is 15 to 50 % above the simulated one (the test keeps ss, -40 C as a listed miss). At tt and ff the two agree within 10 %. The worst simulated residual of the 8-unit C_az is 0.16 % (ss, 125 C), and 12 units fail the storage row at ss (3.8 % at -40 C).

The offset columns hold charge injection only. Stage 1's own offset divided by its gain and the kT/C sample come on top. With eight samples a sigma is known to about 25 %, which is why 6 units read lower than 8 at ff_cold. The simulated sigma is about twice the hand sigma at ff_cold, so the feedback switch threshold is not the only source there.

## Choice

We keep C_az at 8 plates of 6.5 x 6.5 um per side (515 fF at tt).

| row | 8 units | limit |
|---|---|---|
| storage, left after 10 ns, worst of nine points (%) | 0.16 (ss, 125 C) | 1 |
| offset from injection, abs(mean) + 3 sigma, worst corner (mV) | 0.82 (ff_cold) | 2, plan budget 0.5 |
| droop at ss_hot, abs(mean) + 3 sigma with kit mismatch (mV) | 0.015 | 0.5 (stretch) |
| droop at ss_hot, one gate's whole leakage (mV) | 0.52 | 0.5 (stretch) |
| disc_caps cell (um2) | 2652 | block 3600 (stretch) |

Twelve plates fail the storage row at ss. Four plates reach 1.0 mV of injection offset at ff_cold and 1.03 mV in the droop bound. Six plates pass every row in the table and save 608 um2 of the caps cell, but raise kT/C by 15 %, the droop bound to 0.69 mV and the hand injection sigma by a third. Eight samples cannot separate 6 from 8 plates on offset. Because 8 plates are what is drawn and the benches were run with them, the cell request, sizing.md and the existing rows are unchanged. If the area row needs the room, 6 plates are the next choice, and the offset row's 40 samples should decide it.

The caps cell alone is 2652 um2 against the block's 3600 um2 stretch row, because C_HPF (18.5 um) and both C_az sit in one cell with their ring. The plan's site figure gives 1328 um2 for both C_az.

## Droop on the offset bench

The offset bench runs the whole 90 us hold as a transient. In `signoff run signoff/discriminator.toml` at commit c8450e0 the droop row at ss_hot reads a mean of -0.21 mV and a sigma of 0.29 mV over 40 samples (-1.09 to 0.67 mV at 3 sigma), against the 0.015 mV worked above. A copy of the bench that also prints each node's drift over the hold (`signoff sim signoff/discriminator.toml offset --corner ss_hot --schematic --samples 40`, on the same design) shows why.

| node | drift over the hold, 40 samples at ss_hot |
|---|---|
| G1P - G1N | 0.006 to 0.017 mV |
| S2OUT | -0.38 to 0.27 mV |
| INV1 | -11.8 to +136.5 mV |

The stored differential at the stage 1 gates moves as little as the worked figures say. INV1 rests at 0.06 to 0.35 V after storage, so the off NMOS short sees a gate-source voltage of only -0.06 V in the worst sample, and its subthreshold current at 125 C sets the droop. The held-point estimate put INV1 at 0.8 of stage 2's swing and missed the samples that rest near 0 V. The droop therefore does not scale with C_az. With a tenth of C_az the largest droop of five samples at ss_hot falls from 0.43 to 0.15 mV, and the droop entry of the fault caz_tenfold is not caught.

Two changes were tried on a copy of the design and not kept. A coupling capacitor of 100 fF (8 x 8 um) or 200 fF (11.5 x 11.5 um) in place of 20 fF brings the droop to -0.67 to 0.44 mV and -0.51 to 0.34 mV at 3 sigma, and the delay at ss_cold from 2.49 to 2.43 and 2.42 ns, but the first inverter then ends a 10 ns storage phase that starts from a rail 9.6 and 9.0 mV from its switching point at ss_cold, against 0.4 mV with 20 fF. Two stacked NMOS of 2/0.5 um as the short made the drift larger (up to 169 mV). A short that stays off when INV1 rests near 0 V is the open design task for the droop row.

## What was not done

- The injection offset is taken from the gate voltages, not from a trip point. The offset row itself is judged by the offset bench.
- The droop table is worked from held-point leakage. The transient on the offset bench is in the section above.
- kT/C of the amplifier's own noise while the switch opens is not included. The figure is that of the capacitance alone.
