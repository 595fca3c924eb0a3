# Run time of the discriminator benches

The whole sign-off run judges the offset row on 160 sampled runs and the release row on 160 sampled runs of the storage bench, and the C_az fault runs the offset row again. On the extracted block these runs decide whether `.ci/run` can end within 60 minutes on two cores (design review DR-9; the plan, section Time budget of CI). This study changes two benches so that they take fewer points or less time per point, and shows that their figures stay the same.

## What changed

- Offset bench: the largest step is 1 us instead of 200 ns. FILT rests through the 90 us hold and nothing switches, so the step grows. It still shrinks at the ramps' breakpoints and at OUT's edges. `reltol=1e-5` and KLU stay.
- Storage bench: `.options klu`. Its step stays bounded at 25 ps, because OUT's edges are read from every point.

Two settings were tried and dropped. With `reltol=1e-4` in the offset bench, vos_mv moved by at most 7.5 uV in about 390 points, but one extracted run at tt stopped with "Timestep too small" at a piece of PLATEN at 90.14 us. With a largest step of 2 us (commit 1df21c3), an extracted run in 40 samples at ss_cold stopped the same way at 90.11 us, in the second ramp, and that same deck passed with 1 us and with 200 ns, both giving vos_mv 0.47 mV. With 1 us, all 40 samples at ss_cold passed on the extraction that commit d06f333 builds (3 sigma band 0.17 to 0.58 mV).

## How it was run

    taskset -c 2-7 python3 studies/bench_time.py --old 15e832f offset storage > bench_time.csv

This ran on the benches of commit 2b5bf68 (the "new" column) against those of commit 15e832f (the "old" column). The script runs each bench with `signoff sim`: 8 fixed-seed mismatch samples on the schematic at each corner, and one nominal run on the extracted block (`-D block_layout=build/designs/discriminator/discriminator.gds`, the layout that commit d06f333 builds). It then times each extracted run deck again with bare ngspice, one thread on one core, while the extracted gain, noise, current, filter and delay benches ran on two other cores. Figures are compared sample by sample, with the same seed.

## Results

Largest difference between the old and new bench over all samples of a corner (8 on the schematic, 1 extracted):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset.vos_mv, schematic and extracted (mV) | 0 | 0 | 0 | 0 |
| offset.droop_mv, schematic (mV) | 0 | 0 | 0 | 0 |
| offset.droop_mv, extracted (mV) | 0.00005 | 0.0001 | 0 | 0 |
| offset time points, schematic, sample 1 | 1201 to 839 | 1151 to 797 | 1190 to 833 | 1252 to 896 |
| offset time points, extracted | 1102 to 752 | 1065 to 701 | 1104 to 754 | 1164 to 797 |
| storage.residual_pct, schematic (points of %) | 0 | 0 | 0 | 0 |
| storage.residual_pct, extracted (points of %) | 0.00007 | 0.00003 | 0.0004 | 0.0006 |
| storage.out_edges and release_edges | 0 in both | 0 in both | 0 in both | 0 in both |

ngspice time of one extracted run, one thread (s):

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset, old | 11.3 | 10.6 | 11.6 | 11.7 |
| offset, new | 9.2 | 8.9 | 9.6 | 10.1 |
| storage, old | 41.4 | 49.2 | 46.3 | 43.4 |
| storage, new | 16.8 | 20.2 | 18.1 | 21.0 |

The same extracted offset run at tt took 18.0 s with the old bench and 9.5 s with a 2 us step in an earlier run on one core. Run times on this machine vary by nearly a factor of 2 with load. Magic's resistance extraction also numbers the pieces of a net differently from run to run, so each extracted netlist is a little different, and a run that stops with "Timestep too small" on one extraction may pass on the next.

## Second round: KLU in every bench

The benches of commit 23715a1 change again (the storage bench's 50 ps step of that commit was taken back; see the end of this section):

- `.options klu` in the delay, filter, gain, current and gain step benches. The noise bench stays on ngspice's default solver, because ngspice 45 refuses `.noise` with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), which `tests/test_discriminator_benches.py` showed.
- Current bench: the largest step is 1 ns instead of 100 ps. The supply current is an average over 150 to 200 ns, after AZ has fallen and the block has settled.

Figures on the block netlist, old bench and new (`signoff sim signoff/discriminator.toml BENCH --schematic --samples 0`; the storage bench with its largest step at 25 ps, as at fc5c02d, was run from a copy of the tree):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| current.idd_ua (uA), new | 136.84 | 137.55 | 120.97 | 138.45 |
| current.idd_vth_at_vcm_ua (uA), old and new at tt | 145.42, 145.41 | | | |
| delay.td_ns (ns), new | 2.0146 | 2.2417 | 2.3941 | 1.9206 |
| filter.fc_mhz (MHz), new | 140.04 | 118.53 | 128.11 | 148.19 |
| filter.amp_mv (mV), new | 11.750 | 13.322 | 13.116 | 10.141 |
| gain.a0_db (dB), new | 46.559 | 42.380 | 48.157 | 49.105 |
| gain_step.a0_step_db (dB), new | 46.596 | 42.400 | 48.183 | 49.149 |
| storage.residual_pct (%), 25 ps | 0.0499 | 0.0552 | 0.2484 | 0.0235 |
| storage.residual_pct (%), 50 ps | 0.0500 | 0.0548 | 0.2549 | 0.0238 |
| storage.out_edges, 50 ps | 0 | 0 | 0 | 0 |
| storage.release_edges, 50 ps, 40 samples a corner (`--samples 40`) | 0 of 40 | 0 of 40 | 0 of 40 | 0 of 40 |

The new figures of the current, delay, filter and gain benches are those of commit 9cc406e in Discriminator sizing (section Rows after extraction) to the printed digit. On the extraction at tt (layout of fc5c02d, nominal) the current is 136.534 uA with both steps, the filter's fc_mhz 140.88 and amp_mv 11.383 with and without KLU, and a0_db 46.313 with and without KLU. The storage residual is a difference of stored voltages of about 35 uV and moves with the step: on the extracted tt run it is 0.229 % with steps of at most 10 ps, 0.235 % with 15 ps, 0.246 % with 25 ps and 0.224 % with 50 ps, so 50 ps lies as close to the 10 ps figure as 25 ps does.

ngspice time of one extracted run at tt, one thread on core 2, while a whole sign-off run held cores 0 and 1 (s), each deck taken from a `signoff sim ... --samples 0 -D block_layout=...` run and run again with bare ngspice, old and new:

| bench | old | new |
|---|---|---|
| current | 101.7 | 10.9 |
| delay | 143.6 | 83.2 |
| filter | 120.0 | 56.8 |
| gain | 17.6 | 7.2 |
| gain step | 39.9 | 20.7 |
| storage, largest step 25 ps and 50 ps | 38.2 | 27.5 |

On the block netlist one storage run at tt takes 8.4 s with a largest step of 25 ps and 6.1 s with 50 ps (same core, same load). The 50 ps step went into commit 23715a1 and was taken back in the next commit: the storage bench reads OUT's edges from its time points, and with 50 ps steps an excursion across mid-rail needs 100 ps instead of 50 ps to be sure of counting, so the blanking and release rows would have been judged more coarsely. Those two rows are worth the 2.3 s a run. The whole run with the layout named (section What it leaves open) ran at commit 23715a1, with the 50 ps step. These times are about 1.8 times those of the first round: the machine of this session runs the same extracted offset deck in 18.0 s alone on one core, where the first round measured 9.2 s, and the schematic offset deck in 5.3 s against 3.1 s.

## Third round: the whole run on the extraction

The whole run now judges every row on the extraction of the drawn block (commit 1e26621), so the cost of an extracted run sets the time of CI. Three changes come with it.

- The extraction leaves out wire resistance (`parasitics = "c"` in `signoff/discriminator.toml`).
- The storage bench runs twice from the start in one deck. The first run covers the two storage phases with steps of at most 25 ps and gives the residual and the OUT edges while AZ is high, as before. The second run covers the release window with steps of at most 200 ps. OUT's edges in both are read from a switch with 10 mV of hysteresis about mid-rail, which latches OUT's side, and ngspice shortens its step while OUT nears the switch's threshold.
- The gain bench reports its gain when the held point lies more than 5 mV from the stored point and the gain there is below 0 dB, which fails the row at any point. Such a run was void before.

### Extraction with and without wire resistance

One extracted run at tt, its deck taken from `signoff sim signoff/discriminator.toml BENCH --corner tt --samples 0` with `parasitics` set to `"c"` and to `"rc"`, run again with bare ngspice on one core with one thread, two rounds in turn, while other work held the other cores (s):

| bench | with wire resistance | without |
|---|---|---|
| offset | 13.1, 15.8 | 7.3, 9.1 |
| storage, bench of commit 8c37cb6 | 32.5, 34.5 | 12.6, 21.7 |

Without wire resistance a run takes about half the time, so the configuration takes `"c"`. Discriminator sizing, section Extraction without wire resistance, holds every row at tt and ss_cold in both modes side by side. The 3 sigma bands of the offset differ by up to 0.04 mV between the two modes, and the filter's corner lies 7 to 12 MHz higher without the wiring resistance.

### The storage bench

The old bench spent 2933 time points at tt on the extraction, 2000 of them in the release window at 25 ps. The new one spends 933 in its first run and 432 in its second. With steps of up to 1 ns in the second run, the extracted run of sample 11 at ss_cold stopped on a time step too small at FILT 3.9 ns in, and the same deck ran with steps of up to 0.5, 0.3, 0.2 and 0.1 ns (233, 315, 426 and 769 points), so the bench takes 200 ps.

`taskset -c 6,7 python3 studies/bench_time.py --old 8c37cb6 storage` (benches of commit 1e26621, without wire resistance) gives the same residual_pct, gate_residual_pct, out_edges and release_edges to the printed digit in all 8 schematic samples at each corner and in the nominal extracted run at each corner. All 160 extracted release runs of `signoff sim signoff/discriminator.toml storage --corner tt,ss_hot,ss_cold,ff_cold --samples 40` gave a figure, 0 in each. One extracted storage run at tt takes 6.3 and 7.0 s with the new bench against 12.3 and 15.4 s with the old one (bare ngspice on one core, two rounds in turn).

The switch does not make ngspice see an excursion that nothing before it announces. `tests/test_storage_bench.py` counts a 50 ps PWL excursion of a stand-in OUT in both runs, and keeps as a listed miss a 50 ps excursion of smooth tanh edges from an independent source, which the release run steps over. In the block OUT only moves after the faster nodes of the inverter chain, whose edges set the step.

### The gain bench

`taskset -c 6,7 python3 studies/bench_time.py --old 8c37cb6 --samples 2 gain` gives the same a0_db and held_off_mv at every corner, in the 2 schematic samples and the nominal extracted run, since no run of the clean design lies more than 5 mV off its held point (at most 0.87 mV). The bench now also prints gain_db, the gain it read before judging the point. Under `tests/faults/cmfb_open.patch` the extracted block gives -40.5, -13.3, -68.0 and -59.9 dB at tt, ss_hot, ss_cold and ff_cold, where the old bench voided the runs at tt and ss_hot.

## What it leaves open

With the three changes of the third round the whole run in CI judges every row on the extraction and ends within its limit. `.ci/run` on a clean clone of commit 1fcfcf5 under `taskset -c 0,1` took 3134 s in all, of which the spec group took 1456 s and the faults group 1121 s, against 3683 s for the spec group alone with the benches of commit 23715a1 (Discriminator sizing, section The whole run in CI). The margin is 8 minutes, and the C_az fault's 160 offset runs on one job take 1085 s of it, so a slower extraction, such as one with wire resistance, or more fingers in the block would take CI over 60 minutes again.

The plan's bound of 5 s for one extracted offset run is still missed: without wire resistance one run takes 7.3 to 9.1 s alone on one core (section Extraction with and without wire resistance). Earlier, one extracted offset run with wire resistance (the tt sample 1 deck of `signoff sim signoff/discriminator.toml offset --corner tt --samples 8 -D block_layout=...` at commit fc5c02d, run again with bare ngspice and `rusage all`) spent 9.9 s loading the matrix, most of it in the 297 transistors that the extraction lists finger by finger (317 devices in all), and 5.5 s factoring it, over 3928 Newton iterations. The same deck with its `.param` line set to a slope of 0.1 or 0.2 mV/ns instead of 0.05 kept 740 and 708 of its 758 time points and moved vos_mv by 17 and 62 uV, and `reltol=1e-4` halved the points but lost more runs to "Timestep too small" in the first round, so neither was taken. Fewer fingers in the compact block would shorten the matrix loading most.
