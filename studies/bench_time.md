# Run time of the discriminator benches

The whole sign-off run judges the offset row on 160 sampled runs and the release row on 160 sampled runs of the storage bench, and the C_az fault runs the offset row again. On the extracted block these runs decide whether `.ci/run` can end within 60 minutes on two cores (design review DR-9; the plan, section Time budget of CI). This study changes two benches so that they take fewer points or less time per point, and shows that their figures stay the same.

## What changed

- Offset bench: the largest step is 2 us instead of 200 ns. FILT rests through the 90 us hold and nothing switches, so the step grows. It still shrinks at the ramps' breakpoints and at OUT's edges. `reltol=1e-5` and KLU stay.
- Storage bench: `.options klu`. Its step stays bounded at 25 ps, because OUT's edges are read from every point.

A first try also set `reltol=1e-4` in the offset bench. It moved vos_mv by at most 7.5 uV and took 390 points, but one extracted run at tt stopped with "Timestep too small" at a piece of PLATEN at 90.14 us. That setting was dropped.

## How it was run

    taskset -c 0,1,6,7 python3 studies/bench_time.py --old 15e832f offset storage > bench_time.csv

This ran on the working tree that became commit 1df21c3, whose offset and storage benches are the "new" column. The "old" column holds the benches of commit 15e832f. The script runs each bench with `signoff sim`: 8 fixed-seed mismatch samples on the schematic at each corner, and one nominal run on the extracted block (`-D block_layout=build/designs/discriminator/discriminator.gds`, the layout that commit 15e832f builds). It then times each extracted run deck again with bare ngspice, one thread on one core, while two other jobs shared the machine's other cores. Figures are compared sample by sample, with the same seed.

## Results

Largest difference between the old and new bench over all samples of a corner (8 on the schematic, 1 extracted):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset.vos_mv, schematic (mV) | 0.0025 | 0 | 0 | 0.0025 |
| offset.droop_mv, schematic (mV) | 0.0025 | 0 | 0 | 0.0025 |
| offset.vos_mv, extracted (mV) | 0.0025 | 0.0025 | 0 | 0 |
| offset.droop_mv, extracted (mV) | 0.0026 | 0.0020 | 0.00005 | 0.00005 |
| offset time points, schematic | 1200 to 792 | 1155 to 756 | 1200 to 798 | 1251 to 849 |
| offset time points, extracted | 1123 to 720 | 1056 to 654 | 1112 to 712 | 1159 to 748 |
| storage.residual_pct, schematic (points of %) | 0 | 0 | 0 | 0 |
| storage.residual_pct, extracted (points of %) | 0.00097 | 0.00003 | 0.00031 | 0.00002 |
| storage.out_edges and release_edges | 0 in both | 0 in both | 0 in both | 0 in both |

2.5 uV is the smallest step of vos_mv, set by the digits of the measured trip voltages, and 0.1 % of the 2 mV row.

ngspice time of one extracted run, one thread (s):

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset, old | 10.6 | 9.7 | 10.0 | 10.8 |
| offset, new | 8.8 | 7.9 | 9.1 | 8.9 |
| storage, old | 34.6 | 37.1 | 40.1 | 41.4 |
| storage, new | 16.5 | 17.4 | 16.2 | 16.2 |

The same extracted offset run at tt took 18.0 s with the old bench and 9.5 s with the new step in an earlier run on one core. Run times on this machine vary by nearly a factor of 2 with load. Magic's resistance extraction also numbers the pieces of a net differently from run to run, so each extracted netlist is a little different, and a run that stops with "Timestep too small" on one extraction may pass on the next.

## What it leaves open

The whole run on the extracted block needs 164 offset runs, 164 more for the C_az fault and 164 storage runs. At about 9 s and 17 s that is about 5,700 s of ngspice, or about 48 minutes on two cores for these three alone. The other benches, the builds and the tests would then take `.ci/run` past 60 minutes, so the whole run still judges the rows on the block netlist (pending rows `discriminator:spec:*`). The plan's bound of 5 s for one extracted offset run is still missed, by a factor of about 1.8, and a storage run is far from the plan's "short release run".
