# Delay of the discriminator after extraction

On the schematic the delay bench meets the 3 ns row at every corner (2.015 ns at tt). On the extraction of the drawn block OUT never crosses mid-rail, at any corner (pending row `discriminator:spec:delay`). This study finds where the extracted block loses the edge, so that the next design of the preamplifier and its floorplan can be sized against it. It changes nothing in the product.

## How it was run

All runs are at tt on the layout that commit 9cc406e builds.

1. `signoff sim signoff/discriminator.toml delay --corner tt --samples 0 -D block_layout=build/designs/discriminator/discriminator.gds` and the same with `--schematic` instead of `-D ...`, after `make`. Each run folder (`build/signoff/discriminator.sim.delay/spec/delay/tt`) was copied away, since the next call empties it.
2. `python3 studies/deck_variants.py RUN OUT TRANSFORMS --probe studies/delay_probe/extracted_levels.txt` for each variant below (`schematic_levels.txt` on the schematic run). The probe files add measurements of S2OUT, INV1 and INV1OUT before and after the test pulse. The node names in the `extracted_*` files are the extracted pieces of this one extraction (Magic numbers them anew on each extraction), so they hold for these run folders only.
3. The stage 1 figures come from `studies/delay_probe/extracted_stage1.txt` and `schematic_stage1.txt`, inserted by the same script; `deck_variants.py` then stopped on their negative figures, which it did not read at the time, so these variant decks were run again with bare ngspice (one thread, `PDK=ihp-sg13g2`, the kit's `.spiceinit`) and the figures taken from its output.
4. C_c doubled means the coupling capacitor's instance in the extracted netlist redrawn from 3.6 x 3.6 um to 5.09 x 5.09 um by hand, before the transforms.

The stored level is the value at 9.9 ns, while AZ is high and the first inverter is shorted (its input then sits at its own switching point). The rest level is at 39 ns, after AZ has fallen and before the pulse, with VTH 5.7 mV above FILT. The pulse then takes FILT 5.7 mV above VTH for a few ns.

## What the extraction changes

| figure at tt | schematic | extracted |
|---|---|---|
| td_ns (ns) | 2.015 | no OUT edge |
| stage 1 differential, stored / at rest (mV) | 0.0 / 78.6 | 4.4 / 76.9 |
| stage 1 differential, lowest in the pulse (mV) | -42.1 | -16.1 |
| stage 1 differential crosses its stored level at (ns) | 41.75 | 42.42 |
| S2OUT stored / at rest (V) | 0.620 / 0.187 | 0.625 / 0.198 |
| S2OUT at 41, 42, 43, 44, 45 ns (V) | 0.224, 0.460, 0.886, 1.001, 0.766 | 0.205, 0.250, 0.352, 0.478, 0.540 |
| S2OUT highest in the pulse (V) | 1.020 | 0.544 |
| INV1 stored (its switching point) / at rest / highest (V) | 0.546 / 0.138 / 0.812 | 0.545 / 0.233 / 0.439 |
| INV1OUT lowest in the pulse (V) | 0.0006 | 1.170 |

Both stages rest deep in saturation, with the 5.7 mV of VTH above FILT amplified to about 0.43 V below S2OUT's stored level, as on the schematic. The pulse must bring S2OUT back over its stored level and INV1 over its switching point. On the schematic S2OUT climbs 0.83 V in the pulse; on the extraction it climbs 0.35 V and stops 80 mV short of its stored level, so INV1 stays 106 mV below its switching point. Stage 1 already loses most of its swing (-16 mV against -42 mV): its outputs carry 29.1 and 29.0 fF of wiring (S1N and S1P, of which 6.55 fF between them), where the schematic's stage 1 pole of 119 MHz at 30 kOhm implies about 45 fF from the devices (AC figures of the pending row, measured on the layout of d06f333, where the extracted pole lay at 67 MHz). S2OUT carries 29.6 fF of wiring (10.4 fF to S2DIODE, 4.0 fF to INV1OUT), INV1 12.0 fF and INV1OUT 22.4 fF, figures summed from the `Cw` lines of the extracted netlist. INV1's wiring lowers the coupling from S2OUT: INV1 rises about 0.6 times as much as S2OUT in the pulse (0.206 against 0.346 V).

## Variants

Transforms of `studies/deck_variants.py` on the extracted tt run; "no edge" means OUT never crossed mid-rail.

| variant | td_ns (ns) | S2OUT highest (V) | INV1 highest (V) |
|---|---|---|---|
| as extracted | no edge | 0.544 | 0.439 |
| `cdrop:S1N,S1P` | no edge (stage 1 reaches -43.7 mV) | 0.673 | |
| `cdrop:S2OUT,S2DIODE` | no edge | 0.724 | |
| `cdrop:INV1,INV1OUT` | no edge | 0.588 | 0.474 |
| `cdrop:INV1,INV1OUT,S2OUT,S2DIODE` | 3.017 | 0.772 | 0.610 |
| the same with C_c doubled | 2.919 | 0.770 | 0.645 |
| C_c doubled alone | no edge | 0.538 | 0.442 |
| `wscale:TAIL2,IBIAS*2` (stage 2 tail doubled, 35 uA more than the block has) | no edge | 0.540 | 0.472 |
| the same with `cdrop:S2OUT,S2DIODE` | no edge | 0.693 | 0.555 |
| `wscale:INV1OUT,INV1*4` (first inverter four times as wide) | no edge | 0.532 | 0.469 |
| stage 2 tail doubled and first inverter four times as wide, with `cdrop:INV1,INV1OUT,S2OUT,S2DIODE` | 3.046 | 0.686 | 0.554 |
| `wscale:TAIL1,IBIAS*1.5` (stage 1 tail half again) | no edge | 0.555 | 0.441 |
| ideal clamp holding S2OUT at or above 0.50 V (a B source in the deck, study only) | no edge | 0.631 | 0.489 |
| the same at or above 0.55 V | no edge | 0.655 | 0.502 |

The clamps show a second loss: with the clamp at 0.55 V, S2OUT rests 89 mV below its stored level and INV1 111 mV below its switching point, about 60 mV more than S2OUT's fall explains at a coupling of 0.6. S2OUT must then climb about 0.1 V over its stored level before INV1 switches. The opening of the first inverter's short and the phase edges are the likely source of that step; this study does not separate them.

An earlier run of the same tool on the same layout (pending row, commit bbd8a34) gave 1.797 ns with every wiring capacitor removed, 3.93 ns with every wiring capacitor times 0.4, and no edge with every wiring capacitor times 0.6 or with IBIAS at 6 uA.

## How much wiring the signal path may carry

The six nets of the signal path (S1N, S1P, S2OUT, S2DIODE, INV1 and INV1OUT) were scaled together with `cscalen`, on the extracted tt run of the layout that commit fc5c02d builds (the same cells and routes as 9cc406e), with the delay bench of commit 23715a1 (KLU added, nothing else changed):

    signoff sim signoff/discriminator.toml delay --corner tt --samples 0 -D block_layout=build/designs/discriminator/discriminator.gds
    python3 studies/deck_variants.py RUN OUT cscalen:S1N,S1P,S2OUT,S2DIODE,INV1,INV1OUT*F

| wiring capacitance of the six nets | td_ns at tt (ns) |
|---|---|
| none (`cdrop` of the six) | 1.970 |
| times 0.1 | 2.385 |
| times 0.25 | 3.061 |
| times 0.4 | 4.221 |
| as extracted | no edge |

The other nets' wiring and all wiring resistance stay as extracted. At tt the row is met only below about a fifth of today's wiring on these nets, that is below about 6 fF on S1N, S1P and S2OUT and 2 to 5 fF on S2DIODE, INV1 and INV1OUT, and ss_cold, 19 % slower on the schematic, needs less. No floorplan of the present cells gives nets that short, so the floorplan can only help a faster preamplifier.

## Attempts on the drawn block

These changes to the drawn block came before this study. After each of them the delay bench on the extraction (`signoff sim signoff/discriminator.toml delay --samples 0 -D block_layout=build/designs/discriminator/discriminator.gds`) gave no OUT edge, as the pending list of commit 8c37cb6 records.

| attempt | commit | landed |
|---|---|---|
| shorter block routes, with the loads on stage 1 and beside stage 2 and the coupling capacitor and inverters beside stage 1 | 8ac12a6 | no, taken back in 69a3d8b because the tail_doubled copy could not route S2OUT |
| stage 1 loads as two fingered units a side in one row (S1N and S1P from 41.85 and 41.59 fF to 29.2 and 29.25 fF) | 25d528f | yes |
| a stage 1 tail of 20 units instead of 16, on top of the fingered loads | none on main | no, tried on a branch that was not merged |

On the layout of d06f333 an `.ac` run of the extracted block put the stage 1 pole at 67 MHz (119 MHz on the schematic), the S2OUT pole at 22 MHz (69 MHz) and the unity-gain frequency at 0.74 GHz (2.2 GHz).

## What it means for the design

No single net, wider device or extra current mends the delay, and removing all wiring of S2OUT, S2DIODE, INV1 and INV1OUT gives 3.0 ns at tt only, where ss_cold is about 19 % slower on the schematic (2.394 against 2.015 ns). A floorplan alone cannot remove that much, and the current row leaves 12 uA at ff_cold (138.2 uA against 150). The preamplifier therefore needs stages that do not rest as deep in saturation after AZ, that is, lower gain per stage with a third stage to keep the 40 dB gain row, with stage 1, its loads, stage 2, the coupling capacitor and the first inverter placed together so that S1N, S1P, S2OUT and INV1 stay short, and the first inverter's short beside the inverter rather than in the stage 1 cell. That is a new design of the preamplifier and is not done in this issue.
