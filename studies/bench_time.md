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

## What it leaves open

The whole run on the extracted block needs 164 offset runs, 164 more for the C_az fault and 164 storage runs. At about 9.5 s and 18 s that is about 6,100 s of ngspice, or about 51 minutes on two cores for these three alone. The other benches, the builds and the tests would then take `.ci/run` past 60 minutes, so the whole run still judges the rows on the block netlist (pending rows `discriminator:spec:*`). The plan's bound of 5 s for one extracted offset run is still missed, by a factor of about 1.9, and a storage run is far from the plan's "short release run".
