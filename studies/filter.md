# Input filter

The input filter is a first-order high-pass. C_HPF (a MIM plate) runs from IN to FILT and R_HPF (Rppd) from FILT to VCM. The discriminator loads FILT with C_Disc, which divides the passband. Following Zaki, Du and Nihtianov, "Low-Power High Time Resolution Charge Detection ROIC in 40nm CMOS Technology" (section II, equations 1 and 2):

```
T(s)  = s R C_HPF / (1 + s tau)        tau = R (C_HPF + C_L)
f_c   = 1 / (2 pi tau)                 ratio k = C_HPF / (C_HPF + C_L)
```

C_L is the whole load on FILT. For our filter it is C_Disc plus the Rppd body's own capacitance at its FILT end. The study is `studies/filter.py`, and `tests/test_filter_study.py` holds it to a numerical convolution and to ngspice. It sizes candidate filters for the measured C_Disc and reports the filter as drawn, which it reads from the two cell requests (group `filter` of `designs/discriminator/cells/disc_caps.yaml` and of `disc_rhpf.yaml`).

## Test pulse

The pulse rises linearly by A = 29.45 mV in t_r = 2.56 ns and then falls exponentially with a time constant tau_f. It crosses half height at t_r / 2 on the ramp and at t_r + tau_f ln 2 on the fall, so the half-height width of 286.91 ns gives

```
tau_f = (286.91 ns - t_r / 2) / ln 2 = 412.08 ns
```

## Hand formula

With the ramp slope a = A / t_r, the output during the ramp is `k a tau (1 - exp(-t / tau))`. It peaks at the end of the ramp, because after it the falling input can only pull the output down:

```
V_peak = k a tau (1 - exp(-t_r / tau)) = a R C_HPF (1 - exp(-t_r / tau))
v(t_r + s) = V_peak exp(-s / tau) - k A tau (exp(-s / tau_f) - exp(-s / tau)) / (tau_f - tau)
```

For tau equal to tau_f the second term becomes `k A (s / tau) exp(-s / tau)`. The output crosses half of V_peak on the ramp at `t_1 = -tau ln((1 + exp(-t_r / tau)) / 2)`. The crossing on the fall lies between s = 0 and s = tau ln 2 and is found by bisection on the closed form. The width above half amplitude is `t_r - t_1 + s_half`.

The load on the CSA is given by two figures. Fast edges see C_HPF in series with C_L at IN. By the filtered peak, the CSA has moved the charge `C_HPF (A - V_peak)` into C_HPF, because R_HPF already conducts during the rise. That charge approaches `C_HPF A` as the filter settles.

## The paper's filter

The tables in this note were printed by `python3 studies/filter.py` at commit db090fc, with C_Disc read from `studies/c_disc.txt`.

| figure | recomputed | paper |
|---|---|---|
| tau (ns) | 0.736 | 0.7 (chosen, section II) |
| f_c (MHz) | 216.2 | below 300 (section II) |
| passband ratio | 0.951 | C_HPF / (C_HPF + C_Disc) |
| amplitude (mV) | 7.80 | 10.4 (Table I, 0.7 ns) |
| width above half amplitude (ns) | 2.58 | 3.3 (Table I, 0.7 ns) |
| C at IN (fF) | 1.71 | |
| charge at the peak (fC) | 0.758 | |

The rows of Table I do not follow from this pulse. With C_HPF 35 fF and C_Disc 1.8 fF and R set for each tau, the linear-edge pulse gives 67 to 77 % of the reported amplitudes and a width that hardly grows with tau.

| tau (ns) | R (kOhm) | amplitude (mV) | paper (mV) | width (ns) | paper (ns) |
|---|---|---|---|---|---|
| 0.5 | 13.59 | 5.44 | 8.1 | 2.56 | 2.8 |
| 0.6 | 16.30 | 6.47 | 9.3 | 2.56 | 3.1 |
| 0.7 | 19.02 | 7.46 | 10.4 | 2.57 | 3.3 |
| 0.8 | 21.74 | 8.40 | 11.2 | 2.59 | 3.6 |
| 0.9 | 24.46 | 9.27 | 12.0 | 2.61 | 3.9 |

The paper's CSA pulse therefore has a different shape, and Table I cannot be used to choose tau. We size for the test pulse as stated.

## Devices and corners

| quantity | value | source |
|---|---|---|
| Rppd sheet resistance | 260 Ohm/sq, 235 (bcs) to 285 (wcs) | SG13G2 Process Specification, section 2.8 |
| Rppd line width delta | +6 nm, -24 to +36 nm | section 2.8 |
| Rppd temperature coefficients | 170 ppm/K, 0.4 ppm/K2 | section 2.8 |
| Rppd metal-to-body resistance | 35 Ohm um per end, -950 ppm/K | section 2.8 |
| Rppd body capacitance | 90 aF/um2, 25 aF/um, 0.86 um head | kit model (resistors_mod.lib), not in the document |
| MIM area capacitance | 1.5 fF/um2, 1.35 (bcs) to 1.65 (wcs) | section 2.12 |
| MIM perimeter capacitance | 40 aF/um at every corner | section 2.12 |
| MIM temperature coefficients | 3.6 ppm/K, 0.002 ppm/K2 | section 2.12 |
| MIM plate | 1.14 um wide at least, 5625 um2 at most | SG13G2 Layout Rules, section 6.11 |

Both documents were read from the kit. Temperature coefficients refer to 300 K, taken as 27 C as in the kit's models. The corners are tt (typ, 27 C), ss_hot (wcs, 125 C), ss_cold (wcs, -40 C) and ff_cold (bcs, -40 C). Resistance and capacitance are both lowest at ff_cold, so ff_cold has the highest f_c and the smallest amplitude, and it sizes the filter.

## Discriminator load

The filter bench (`designs/discriminator/benches/filter.sp`) measures C_Disc in both phases at 100 MHz, as the imaginary part of the current through C_HPF over v(FILT). The figures in `studies/c_disc.txt` were printed by these commands at commit c943846, on the block netlist:

```
make
signoff sim signoff/discriminator.toml filter --corner tt,ss_hot,ss_cold,ff_cold --schematic
```

| phase | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| storage (fF) | 30.536 | 31.848 | 31.339 | 29.487 |
| subtraction (fF) | 167.96 | 158.68 | 147.96 | 176.67 |

The file gives one line for each phase and corner (`subtraction ff_cold 176.67`). A line `PHASE VALUE` still sets a phase at every corner. Each row is therefore judged with the load of its own corner, and the study does not need to pick one value per phase. A phase must cover all four corners or none, and any other content stops the study with an error. A missing or unreadable file stops the study too, naming the file, unless `--c-disc-ff` gives the load.

The bench's figure includes everything on FILT apart from C_HPF, and so also the drawn Rppd's own capacitance at its FILT end (2.45 fF in the kit's model). The study takes that off when it reads the file and adds the Rppd of each filter back, so the drawn filter sees exactly the measured load and a candidate sees its own resistor's. `--c-disc-ff` gives the discriminator's load without any Rppd.

In the subtraction phase C_Disc depends on frequency. In a copy of the bench's deck with the curves written out, it is 181 fF at 10 MHz, 168 fF at 100 MHz, 139 fF at 1 GHz and 58 fF at 10 GHz (tt). The storage figure stays within 1 fF of its 100 MHz value up to 3 GHz. The study uses the 100 MHz figure throughout, which lies near the filter's corner.

## Sizing

The f_c row is judged at the smallest load and the amplitude row at the largest, at every corner.

1. C_HPF is one square plate that gives the chosen ratio against the largest C_Disc at tt.
2. Rppd is 2 um wide, as the Process Specification recommends for precision resistors, so the line width spread moves R by 1.5 % at most. The length is the shortest on a 0.01 um step that holds both rows at ff_cold with the line at its widest (36 nm), which the kit's corners leave out. A resistor longer than 40 um is folded into equal segments in series.

The plan leaves two sizings open, a ratio of 0.8 with tau near 1.35 ns or a ratio near 0.9 with a shorter tau. Each candidate below is sized by the same rule. The last column is the capacitance that wiring can add on FILT before the amplitude at ff_cold, with the line at its widest, falls to 9 mV. The last two rows are the drawn plate with the shortest Rppd that meets the rows, and the filter as drawn.

| filter | C_HPF (fF) | R (kOhm) | tau (ns) | width (ns) | amplitude at ff_cold (mV) | f_c at ff_cold (MHz) | C at IN (fF) | charge (fC) | wiring on FILT to 9 mV (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 0.75 | 496.5 | 2.273 | 1.510 | 2.80 | 9.09 | 163.8 | 125.3 | 9.36 | 0.3 |
| 0.8 (sized) | 662.3 | 1.654 | 1.372 | 2.75 | 9.10 | 171.3 | 133.4 | 12.45 | 1.4 |
| 0.85 | 937.7 | 1.139 | 1.258 | 2.71 | 9.10 | 177.9 | 141.5 | 17.60 | 0.1 |
| 0.9 | 1489.6 | 0.702 | 1.163 | 2.67 | 9.11 | 183.2 | 149.6 | 27.92 | 4.5 |
| drawn plate, shortest Rppd | 516.3 | 2.176 | 1.488 | 2.79 | 9.10 | 164.9 | 126.5 | 9.73 | 0.9 |
| drawn | 516.3 | 2.627 | 1.798 | 2.93 | 10.29 | 136.5 | 126.7 | 9.09 | 213.6 |

Tau, width, C at IN and charge are at tt in the phase with the widest pulse, which is the subtraction phase. Against the measured load, the study's ratio of 0.8 asks for a 21 um plate of 662 fF. A ratio near 0.9 would need 1.5 pF and draw three times the drawn filter's charge from the CSA.

## Sized filter

| device | geometry | value at tt |
|---|---|---|
| C_HPF (cap_cmim) | one plate, w = l = 20.96 um | 662.3 fF |
| R_HPF (rppd) | w 2.00 um, l 12.49 um, b = 0 | 1.654 kOhm |
| Rppd to substrate at FILT | kit model | 1.59 fF |

| corner | phase | C_Disc (fF) | R (kOhm) | C_HPF (fF) | C_L (fF) | tau (ns) | f_c (MHz) | ratio | amplitude (mV) | width (ns) | C at IN (fF) | charge (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| paper, recomputed |  | 1.8 | 20.000 | 35.0 | 1.8 | 0.736 | 216.2 | 0.951 | 7.80 | 2.58 | 1.7 | 0.76 |
| tt | storage | 28.09 | 1.654 | 662.3 | 29.7 | 1.144 | 139.1 | 0.957 | 11.26 | 2.67 | 28.4 | 12.05 |
| tt | subtraction | 165.5 | 1.654 | 662.3 | 167.1 | 1.372 | 116.0 | 0.799 | 10.65 | 2.75 | 133.4 | 12.45 |
| ss_hot | storage | 29.4 | 1.843 | 728.5 | 31.0 | 1.399 | 113.7 | 0.959 | 12.96 | 2.76 | 29.7 | 12.01 |
| ss_hot | subtraction | 156.2 | 1.843 | 728.5 | 157.8 | 1.633 | 97.5 | 0.822 | 12.22 | 2.86 | 129.7 | 12.55 |
| ss_cold | storage | 28.89 | 1.795 | 728.1 | 30.5 | 1.361 | 116.9 | 0.960 | 12.74 | 2.74 | 29.3 | 12.17 |
| ss_cold | subtraction | 145.5 | 1.795 | 728.1 | 147.1 | 1.571 | 101.3 | 0.832 | 12.09 | 2.83 | 122.4 | 12.64 |
| ff_cold | storage | 27.04 | 1.486 | 596.3 | 28.6 | 0.929 | 171.3 | 0.954 | 9.55 | 2.61 | 27.3 | 11.87 |
| ff_cold | subtraction | 174.2 | 1.486 | 596.3 | 175.8 | 1.148 | 138.7 | 0.772 | 9.10 | 2.67 | 135.8 | 12.13 |

| row | worst corner | phase | value | verdict |
|---|---|---|---|---|
| f_c at most 300 MHz (binding) | ff_cold | storage | 171.3 MHz | pass |
| amplitude at least 9 mV (stretch) | ff_cold | subtraction | 9.10 mV | pass |

C_Disc in these tables is the measured figure less the drawn Rppd's 2.45 fF, and C_L adds the filter's own Rppd.

## Drawn filter

The study reads both devices from their cell requests and stops with an error if a request is missing or refused by the request checks, has no group `filter`, holds another device, or puts a unit of the group elsewhere than between FILT (top plate) and IN, or between FILT and VCM. Several units of a group are taken in parallel.

| device | geometry | value at tt |
|---|---|---|
| C_HPF (cap_cmim) | one plate, w = l = 18.50 um | 516.3 fF |
| R_HPF (rppd) | w 2.00 um, l 20.00 um, b = 0 | 2.627 kOhm |
| Rppd to substrate at FILT | kit model | 2.45 fF |

| corner | phase | C_Disc (fF) | R (kOhm) | C_HPF (fF) | C_L (fF) | tau (ns) | f_c (MHz) | ratio | amplitude (mV) | width (ns) | C at IN (fF) | charge (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| paper, recomputed |  | 1.8 | 20.000 | 35.0 | 1.8 | 0.736 | 216.2 | 0.951 | 7.80 | 2.58 | 1.7 | 0.76 |
| tt | storage | 28.09 | 2.627 | 516.3 | 30.5 | 1.437 | 110.8 | 0.944 | 12.98 | 2.77 | 28.8 | 8.50 |
| tt | subtraction | 165.5 | 2.627 | 516.3 | 168.0 | 1.798 | 88.5 | 0.755 | 11.85 | 2.93 | 126.7 | 9.09 |
| ss_hot | storage | 29.4 | 2.931 | 567.9 | 31.8 | 1.758 | 90.5 | 0.947 | 14.69 | 2.91 | 30.2 | 8.38 |
| ss_hot | subtraction | 156.2 | 2.931 | 567.9 | 158.7 | 2.130 | 74.7 | 0.782 | 13.39 | 3.10 | 124.0 | 9.12 |
| ss_cold | storage | 28.89 | 2.851 | 567.5 | 31.3 | 1.708 | 93.2 | 0.948 | 14.46 | 2.89 | 29.7 | 8.51 |
| ss_cold | subtraction | 145.5 | 2.851 | 567.5 | 148.0 | 2.040 | 78.0 | 0.793 | 13.31 | 3.05 | 117.4 | 9.16 |
| ff_cold | storage | 27.04 | 2.358 | 464.9 | 29.5 | 1.166 | 136.5 | 0.940 | 11.21 | 2.67 | 27.7 | 8.48 |
| ff_cold | subtraction | 174.2 | 2.358 | 464.9 | 176.7 | 1.513 | 105.2 | 0.725 | 10.29 | 2.80 | 128.0 | 8.91 |

| row | worst corner | phase | value | verdict |
|---|---|---|---|---|
| f_c at most 300 MHz (binding) | ff_cold | storage | 136.5 MHz | pass |
| amplitude at least 9 mV (stretch) | ff_cold | subtraction | 10.29 mV | pass |

C_L of the drawn filter is the bench's C_Disc, and its C_HPF matches the bench's `c_hpf_ff` (516.3, 567.9, 567.5 and 464.9 fF) at every corner.

The drawn filter was preferred to the study's minimum-R candidate because it keeps amplitude margin at ff_cold for the wiring capacitance that layout will add on FILT. The numbers bear this out. Every candidate that the study sizes ends within 0.1 mV of the 9 mV row at ff_cold, because its resistor is the shortest that meets it, so 0.1 to 4.5 fF of wiring takes it below. The sized 0.8 filter fails after 1.4 fF, and the drawn plate with its shortest Rppd (16.52 um, 2.18 kOhm) after 0.9 fF. The drawn Rppd is 21 % longer than that and keeps the amplitude at ff_cold at 10.29 mV in the study (10.14 mV in the bench), so 214 fF of wiring can be added on FILT before the row fails. With the study's 1.5 % excess over the bench at ff_cold taken off, the margin is still about 190 fF. The drawn filter also uses a smaller plate than the sized one (342 against 439 um2) and draws 9.1 fC from the CSA by the peak against 12.5 fC.

The drawn filter pays for this with a longer pulse and a lower ratio. At tt in the subtraction phase tau is 1.80 ns against 1.37 ns, the width above half amplitude is 2.93 ns against 2.75 ns, and the passband ratio is 0.755 against 0.799 (0.725 at ff_cold). A lower f_c does not touch the 300 MHz row.

## Drawn filter against the filter bench

The bench prints f_c and the passband of the subtraction phase and the amplitude of a transient in that phase, so the study's subtraction rows are compared. Bench figures are from the run above. Study figures are from the tables of this note.

| corner | f_c bench (MHz) | f_c study, subtraction (MHz) | f_c study, storage (MHz) | passband bench | ratio study | amplitude bench (mV) | amplitude study (mV) | amplitude difference |
|---|---|---|---|---|---|---|---|---|
| tt | 140.2 | 88.5 | 110.8 | 0.893 | 0.755 | 11.745 | 11.85 | +0.9 % |
| ss_hot | 118.8 | 74.7 | 90.5 | 0.926 | 0.782 | 13.330 | 13.39 | +0.5 % |
| ss_cold | 128.4 | 78.0 | 93.2 | 0.941 | 0.793 | 13.121 | 13.31 | +1.4 % |
| ff_cold | 148.3 | 105.2 | 136.5 | 0.826 | 0.725 | 10.139 | 10.29 | +1.5 % |

The amplitudes agree within 1.5 %, and the study is the higher at every corner. Part of this is the larger C_Disc below 100 MHz (181 fF at 10 MHz at tt), which the 100 MHz figure leaves out. With an ideal C_Disc the kit's devices give the study's amplitude within 0.5 % (next section).

The f_c figures differ by 30 to 40 % because they measure different things. The bench takes the passband as the largest |v(FILT)/v(IN)| up to 10 GHz. In the subtraction phase that maximum is at the end of the sweep, where C_Disc has fallen to 58 fF at tt and 93 fF at ff_cold, so the passband (0.83 to 0.94) lies well above the study's ratio at 100 MHz, and the -3 dB point moves up with it. The study's f_c is 1 / (2 pi tau) of the first-order filter with the 100 MHz load. At 100 MHz the two agree, since the bench's |v(FILT)/v(IN)| there (0.556 at tt) is within 2 % of the study's first-order response (0.565). The bench's f_c is the higher of the two, so it is the one that binds the 300 MHz row, and both meet it by a factor of two.

## Agreement with ngspice

The test builds the sized and the drawn filter from the kit's `cap_cmim` and `rppd`, with an ideal C_Disc equal to the larger measured load of each corner less the drawn Rppd, at each corner with the kit's corner libraries and temperature. It holds f_c, tau and the passband ratio of an `.ac` run, and the amplitude and width of a transient with the same pulse, to the study within 5 %, at all four corners. The figures below are from `python3 -m pytest -s tests/test_filter_study.py` at commit db090fc.

| filter | corner | f_c ngspice (MHz) | f_c study (MHz) | ratio ngspice | amplitude ngspice (mV) | amplitude study (mV) | width ngspice (ns) | width study (ns) |
|---|---|---|---|---|---|---|---|---|
| sized | tt | 116.36 | 116.02 | 0.7985 | 10.630 | 10.652 | 2.746 | 2.747 |
| sized | ss_hot | 97.40 | 97.45 | 0.8219 | 12.224 | 12.222 | 2.857 | 2.857 |
| sized | ss_cold | 101.28 | 101.33 | 0.8319 | 12.089 | 12.086 | 2.830 | 2.829 |
| sized | ff_cold | 139.66 | 138.68 | 0.7723 | 9.053 | 9.101 | 2.667 | 2.669 |
| drawn | tt | 88.79 | 88.53 | 0.7546 | 11.828 | 11.848 | 2.931 | 2.933 |
| drawn | ss_hot | 74.69 | 74.72 | 0.7816 | 13.396 | 13.394 | 3.102 | 3.101 |
| drawn | ss_cold | 77.97 | 78.01 | 0.7932 | 13.310 | 13.308 | 3.055 | 3.054 |
| drawn | ff_cold | 105.97 | 105.22 | 0.7246 | 10.242 | 10.288 | 2.800 | 2.804 |

Every figure agrees within 0.8 %, and the passband ratios agree to four places. The remaining difference is the resistance, for two reasons. The kit's model widens the line by 12 nm (6 nm in the subcircuit and again in the model card, as its simulated resistance shows) where the Process Specification gives 6 nm, so its R is 0.3 % lower at 2 um. Its corner sheet resistances are 234 and 286 Ohm/sq against the document's 235 and 285. At ff_cold both lower R. At ss_hot and ss_cold the two cancel. The sized filter reaches 9.05 mV at ff_cold in the kit's model, 0.05 mV above the row.

## Open points

- C_Disc is measured on the block netlist, before layout. The wiring on FILT and the extracted capacitance of the gates it reaches add to it. The drawn filter holds the amplitude row with up to about 190 fF more, and the study should be rerun on the extracted block's C_Disc.
- The bench's f_c depends on the upper end of its sweep in the subtraction phase, because C_Disc keeps falling up to 10 GHz. It is the conservative figure for the 300 MHz row.
- In the subtraction phase the drawn filter has a passband ratio of 0.755 and a tau of 1.80 ns at tt (0.725 at ff_cold). That is outside both sizings the plan names, a ratio of 0.8 with tau near 1.35 ns or a ratio near 0.9 with a shorter tau. Its plate gives 0.8 only against a C_L of 129 fF, and the measured load is 148 to 177 fF.
- In the subtraction phase the CSA sees about 125 fF at IN (C_HPF in series with C_L) and moves about 9 fC into C_HPF by the peak. The load on the CSA is reported but not judged. The CSA is outside this block and must be shown stable with that load.
