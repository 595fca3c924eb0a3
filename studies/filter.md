# Input filter

The input filter is a first-order high-pass. C_HPF (a MIM plate) runs from IN to FILT and R_HPF (Rppd) from FILT to VCM. The discriminator loads FILT with C_Disc, which divides the passband. Following Zaki, Du and Nihtianov, "Low-Power High Time Resolution Charge Detection ROIC in 40nm CMOS Technology" (section II, equations 1 and 2):

```
T(s)  = s R C_HPF / (1 + s tau)        tau = R (C_HPF + C_L)
f_c   = 1 / (2 pi tau)                 ratio k = C_HPF / (C_HPF + C_L)
```

C_L is the whole load on FILT. For our filter it is C_Disc plus the Rppd body's own capacitance at its FILT end. The study is `studies/filter.py`, and `tests/test_filter_study.py` holds it to a numerical convolution and to ngspice.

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

The tables in this note were printed by `python3 studies/filter.py` at commit 33e00e8, with C_Disc at its default of 60 fF.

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

## Sizing

C_Disc is read from `--c-disc-ff`, else from `studies/c_disc.txt` (lines `storage VALUE` and `subtraction VALUE`, in fF), else it is 60 fF. Any other content in the file stops the study with an error. The f_c row is judged at the smallest load and the amplitude row at the largest.

1. C_HPF is one square plate that gives the chosen ratio against the largest C_Disc at tt.
2. Rppd is 2 um wide, as the Process Specification recommends for precision resistors, so the line width spread moves R by 1.5 % at most. The length is the shortest on a 0.01 um step that holds both rows at ff_cold with the line at its widest (36 nm), which the kit's corners leave out. A resistor longer than 40 um is folded into equal segments in series.

The plan leaves two sizings open, a ratio of 0.8 with tau near 1.35 ns or a ratio near 0.9 with a shorter tau. Each candidate below is sized by the same rule.

| ratio | C_HPF (fF) | R (kOhm) | tau (ns) | width (ns) | amplitude at ff_cold (mV) | f_c at ff_cold (MHz) | C at IN (fF) | charge (fC) |
|---|---|---|---|---|---|---|---|---|
| 0.75 | 180.0 | 6.271 | 1.527 | 2.81 | 9.09 | 125.3 | 47.0 | 3.40 |
| 0.8 (chosen) | 240.2 | 4.573 | 1.392 | 2.76 | 9.10 | 138.4 | 50.6 | 4.52 |
| 0.85 | 339.9 | 3.153 | 1.270 | 2.71 | 9.10 | 152.5 | 53.1 | 6.38 |
| 0.9 | 540.0 | 1.948 | 1.172 | 2.68 | 9.11 | 166.0 | 55.5 | 10.10 |

A ratio near 0.9 shortens the pulse by 0.08 ns but more than doubles C_HPF and the charge drawn from the CSA. We choose 0.8. Its nominal tau of 1.39 ns is close to the planned 1.35 ns and leaves the f_c row with more than a factor of two at ff_cold.

## Chosen filter

| device | geometry | value at tt |
|---|---|---|
| C_HPF (cap_cmim) | one plate, w = l = 12.60 um | 240.2 fF |
| R_HPF (rppd) | one segment, w 2.00 um, l 35.01 um, b = 0 | 4.573 kOhm |
| Rppd to substrate at FILT | kit model | 4.18 fF |

The capacitor's bottom plate (Metal5) should face IN, so that its capacitance to the substrate loads the CSA and not FILT.

| corner | C_Disc (fF) | R (kOhm) | C_HPF (fF) | tau (ns) | f_c (MHz) | ratio | amplitude (mV) | width (ns) | C at IN (fF) | charge (fC) |
|---|---|---|---|---|---|---|---|---|---|---|
| paper, recomputed | 1.8 | 20.000 | 35.0 | 0.736 | 216.2 | 0.951 | 7.80 | 2.58 | 1.7 | 0.76 |
| tt | 60 | 4.573 | 240.2 | 1.392 | 114.4 | 0.789 | 10.63 | 2.76 | 50.6 | 4.52 |
| ss_hot | 60 | 5.108 | 264.1 | 1.677 | 94.9 | 0.804 | 12.15 | 2.88 | 51.6 | 4.57 |
| ss_cold | 60 | 4.964 | 263.9 | 1.628 | 97.7 | 0.804 | 11.94 | 2.85 | 51.6 | 4.62 |
| ff_cold | 60 | 4.099 | 216.3 | 1.150 | 138.4 | 0.771 | 9.10 | 2.67 | 49.5 | 4.40 |

| row | worst corner | value | verdict |
|---|---|---|---|
| f_c at most 300 MHz (binding) | ff_cold | 138.4 MHz | pass |
| amplitude at least 9 mV (stretch) | ff_cold | 9.10 mV | pass |

The width above half amplitude stays between 2.67 and 2.88 ns. That is close to the recomputed 2.58 ns of the paper's filter and below the 3.3 ns that the paper reports for its chosen tau. C_HPF puts about 30 times the paper's capacitance on IN (50.6 against 1.71 fF) and draws six times its charge by the peak. The CSA must be shown stable with that load before the filter is fixed.

## Agreement with ngspice

The test builds the chosen filter from the kit's `cap_cmim` and `rppd` with an ideal C_Disc of 60 fF, at each corner with the kit's corner libraries and temperature. It holds f_c, tau and the passband ratio of an `.ac` run, and the amplitude and width of a transient with the same pulse, to the study within 5 %, at all four corners. The figures below are from `python3 -m pytest -s tests/test_filter_study.py` at commit 33e00e8.

| corner | f_c ngspice (MHz) | f_c study (MHz) | ratio ngspice | amplitude ngspice (mV) | amplitude study (mV) | width ngspice (ns) | width study (ns) |
|---|---|---|---|---|---|---|---|
| tt | 114.71 | 114.37 | 0.7892 | 10.605 | 10.626 | 2.754 | 2.755 |
| ss_hot | 94.88 | 94.93 | 0.8045 | 12.149 | 12.146 | 2.877 | 2.876 |
| ss_cold | 97.69 | 97.73 | 0.8045 | 11.943 | 11.940 | 2.855 | 2.855 |
| ff_cold | 139.44 | 138.43 | 0.7713 | 9.051 | 9.099 | 2.667 | 2.670 |

Every figure agrees within 0.8 %. The remaining difference is the resistance, for two reasons. The kit's model widens the line by 12 nm (6 nm in the subcircuit and again in the model card, as its simulated resistance shows) where the Process Specification gives 6 nm, so its R is 0.3 % lower at 2 um. Its corner sheet resistances are 234 and 286 Ohm/sq against the document's 235 and 285. At ff_cold both lower R, and the simulated amplitude is 9.05 mV. At ss_hot and ss_cold the two cancel.

## Open points

- C_Disc is 60 fF until an `.ac` bench of the discriminator measures it in both phases. Writing `studies/c_disc.txt` and rerunning the study resizes both devices. C_Disc is taken as one value at every corner.
- The amplitude row holds at ff_cold with 0.1 mV to spare (0.05 mV in the kit's model). A C_Disc larger than measured, or routing on FILT that the measurement misses, takes it below 9 mV unless the study is rerun.
- The load on the CSA is reported but not judged. The CSA is outside this block.
