Design review
=============

The tables below record the faults found in the plan of the discriminator and
of the library, the fix made in the plan for each, and the test or run that
covers it. No limit was eased to close a finding.

The library's six catalog cells are built, routed by the grid router and
signed off, with the centroid, dummy, current-density and ring checks. The
discriminator is drawn as a block of eleven row cells and laid out from its
block request. The drawn block passes DRC, LVS and extraction, and the
whole run in CI judges its rows on the extraction (DR-9). A finding is open
while the part that carries it is not built, and the status column names
that part by its entry on the pending list.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - DR-1
     - The first stage gains (8 and 12.5) reached exactly 40 dB before any
       loss. With FILT coupled to the gate at 0.82 and the gain lost at
       ss_hot, a0_db came to about 38 dB at tt and 34 dB at ss_hot.
     - High
     - Stage 1 has current-source loads with the common-mode feedback on
       their gates. The budget is 48 dB from FILT at tt and 43 dB at ss_hot,
       and the poles and delay were worked out again (the plan, section
       Budgets).
     - The gain row at three corners on the extracted netlist, and a
       schematic gain run at each corner before layout.
     - Covered on the schematic. The gain row passes at all four corners in
       ``signoff run signoff/discriminator.toml`` on the block netlist (figures in Discriminator sizing, section Results, commit dc462f6), 42.8 dB at ss_hot and 46.8 dB at tt. The row stays open until it is
       judged after extraction (``discriminator:spec:gain``).
   * - DR-2
     - A common-mode loop acting on the tail pulls a doubled tail back to the
       loads' current (90.45 against 90.56 uA in simulation). The current row
       could then not fail, and the tail fault entry would break sign-off.
     - High
     - The tail is a fixed mirror output and the common-mode feedback drives
       the PMOS load gates. A doubled tail then adds about 60 uA to the
       120 uA budget and crosses the 150 uA limit (the plan, section Circuit).
     - The tail_doubled fault entry, which must fail spec:current.
     - Covered on the schematic. The tail is a fixed mirror output and the
       CMFB drives the load gates. The fault tail_doubled is caught by the
       faults check of ``signoff run signoff/discriminator.toml`` on the block netlist (figures in Discriminator sizing, section Results, commit dc462f6), with 171 uA at tt against the 150 uA limit.
   * - DR-3
     - Mirroring ``D A B B A D`` about its axis maps each A unit onto another
       A unit. A twin found that way lands on INP's own gates, and the router
       either shorts INN to INP or repeats the same geometry until the rip-up
       bound runs out.
     - High
     - The twin map comes from the A and B exchange of the pattern, twin
       trunks run on adjacent tracks, and the match is judged by extracted
       capacitance within 2 % (the plan, section Router).
     - Router tests on ABBA and 2-D pairs, LVS of pair_n_abba and pair_p_2d,
       and the capacitance match printed by the pair benches.
     - Covered. The router takes each twin branch from the partner unit that
       ``genmatch.placement.twin_partners`` gives and lays twin spines on
       adjacent tracks. ``test_twin_branches_follow_the_pattern`` and
       ``test_twin_paths_have_equal_length_and_vias`` run on pair_n_abba and
       pair_p_2d, both pass LVS in ``signoff run``, and
       ``test_twin_capacitances_match_within_two_percent`` holds each twin
       net's extracted capacitance within 2 % of its partner's. In the drawn
       discriminator, ``tests/test_twin_capacitance.py`` holds the block's
       twins on the extraction of ``signoff run ... --only pex``, at commit
       9cc406e G1P and G1N 31.79 and 31.26 fF (1.68 %), S1N and S1P 29.10 and
       29.02 fF (0.30 %), PLATEP and PLATEN 66.29 and 65.95 fF (0.51 %),
       measured by ``genmatch.twincap`` on that extraction. Their couplings to
       other nets do not match yet. ``tests/test_stage1_coupling.py`` keeps
       G1P/G1N and S1N/S1P as listed misses. At commit 69a3d8b G1N takes
       1.09 fF from S2OUT and 0.93 fF from INV1OUT against 0.05 and 0.03 fF
       for G1P, and G1P takes 1.24 fF from IN against none for G1N, and the
       extracted offset at tt reads 2.27 mV without mismatch (see DR-9). On
       the layout of commit 9cc406e, after the quiet nets moved S2OUT and
       INV1OUT away from G1N, it reads 0.925 mV (``signoff sim`` offset at tt with ``-D
       block_layout=...``, nominal).
   * - DR-4
     - GatPoly over Activ is empty for cap_cmim, which has no GatPoly, and for
       rppd, which has no Activ. The centroid check would then divide zero by
       zero or pass without judging anything.
     - Medium
     - The defining area depends on the device type (gate over Activ, MIM,
       or the PolyRes body), and a group with no area fails (the plan, section
       Own checks).
     - Check tests on caps_1248 and res_pair, and a case with an empty group
       that must fail.
     - Covered. ``genmatch.checks`` weighs MOS units by gate area, MIM units
       by the MIM layer and resistors by the PolyRes body. The tests
       ``test_capacitor_array_passes``, ``test_resistor_pair_passes`` and
       ``test_empty_group_fails`` in the check tests run it on caps_1248,
       res_pair and a pair with one group deleted.
   * - DR-5
     - The test pulse with its linear edge, through 160 fF, 4 kOhm and 40 fF,
       peaks at 7.06 mV (5.7 mV at ff_cold), under the 9 mV amplitude row.
       Even the paper's filter gives only about 7.8 mV with the same pulse.
     - Medium (stretch row)
     - The pulse shape is stated and the filter is sized at the fast corner,
       with tau near 1.35 ns at a ratio of 0.8 or a ratio near 0.9. The study
       reports the pulse width and the load on the CSA (the plan, section
       Filter).
     - The filter study, with its hand value held to an ``.ac`` run, and the
       amplitude row at three corners.
     - Covered on the schematic. The study Input filter works the filter out by
       hand and holds it to ngspice, and the filter bench measures the
       cut-off and the amplitude at all four corners in ``signoff run signoff/discriminator.toml`` on the block netlist (figures in Discriminator sizing, section Results, commit dc462f6). The amplitude is
       10.1 mV at ff_cold against the 9 mV stretch row.
   * - DR-6
     - The stage 1 gates float on C_az in the subtraction phase. The DC point
       settles them at 0.31 V instead of the stored 0.5 V with the tail in
       triode (61 against 109 uA), which is a state the circuit never reaches.
     - Medium
     - The gain and noise benches find the stored voltages in the storage
       phase, hold each input there through a 1 TOhm bench resistor, and fail
       if the held point is more than 5 mV off (the plan, section Benches).
     - Both benches print the held point, and the gain is compared once with
       a transient step measurement.
     - Covered on the schematic. The gain and noise benches hold G1P, G1N
       and INV1 at their storage-phase voltages and void the run beyond
       5 mV, in ``signoff run signoff/discriminator.toml`` on the block netlist (figures in Discriminator sizing, section Results, commit dc462f6). The hold resistors are 100 MOhm, not 1 TOhm, because
       the pair's gate current would move the held point by about 0.25 V
       through 1 TOhm. ``tests/test_discriminator.py`` holds the gain to a
       transient step within 1 dB at tt.
   * - DR-7
     - The first inverter's shorting switch is off at Vgs = 0 with 0.5 V
       across it. A transmission gate there leaks up to 3 nA at 125 C (ff)
       and moves the stored point by about 3 mV at the input within 90 us.
     - Medium
     - The switch is NMOS only, and the chain polarity keeps the inverter
       input below its switching point between pulses. The simulated shift
       falls to 6 to 68 mV at stage 2's output, under 0.7 mV at the input.
     - The droop row at ss_hot, the storage capacitor study for this node,
       and a crossing run at fast and hot.
     - Partly covered on the schematic. The droop row runs at ss_hot over 40
       samples in ``signoff run signoff/discriminator.toml`` on the block netlist at commit c8450e0, and misses its stretch limit: mean -0.21 mV, sigma
       0.29 mV, -1.09 to 0.67 mV at 3 sigma. The droop comes from the first
       inverter's input. Over the hold INV1 drifts -11.8 to +136.5 mV, where
       it rests at 0.06 to 0.35 V, so the off NMOS short sees a gate-source
       voltage of only -0.06 V in some samples, while the stored differential
       at the stage 1 gates moves 0.006 to 0.017 mV. The study Storage
       capacitor worked this node from
       held-point leakage and found far less, so its droop column does not
       hold. The crossing run at fast and hot is not built
       (``genmatch:study:crossings``).
   * - DR-8
     - The first storage formula left the switches out. Minimum switches give
       tau near 7 ns at ss_hot, and 25 % of a step is still missing after
       10 ns against a 1 % row.
     - Medium
     - tau = C (1/gm + R_in) (1 + R_fb / R_out), with an input transmission
       gate of about 8 um NMOS and 16 um PMOS and a feedback NMOS of 12 um or
       more (the plan, section Circuit).
     - The storage row at three corners, and the storage capacitor study
       with a hand value of tau against simulation.
     - Covered on the schematic. The storage row passes at all four corners
       in ``signoff run signoff/discriminator.toml`` on the block netlist at commit c8450e0, with 0.056, 0.091, 0.057 and 0.028 % left after 10 ns at tt,
       ss_hot, ss_cold and ff_cold. The storage capacitor study works tau by
       hand at nine process and temperature points and holds it to the block
       netlist. At tt the two agree within 7 %
       (``test_hand_tau_holds_to_the_simulated_tau_at_tt``). At ss the loop
       rings and the hand value is 15 to 50 % high, which
       ``test_hand_tau_holds_to_the_simulated_tau_at_ss_cold`` keeps as a
       listed miss. On the extraction of the layout of commit 9cc406e
       (``signoff sim`` with ``-D block_layout=...``, nominal) 0.246, 0.657,
       0.759 and 0.169 % are left, within the row, after the CMFB diodes and
       tails were doubled (Discriminator sizing, section Rows
       after extraction). The whole run in CI judges the row on the
       extraction and meets it, with 0.688 % at ss_cold (``.ci/run`` at
       commit 1fcfcf5, Discriminator sizing, section The whole run in CI).
   * - DR-9
     - The CI budget had no fault runs in it. Three rebuilds and 160 more
       offset runs take it to about 62 minutes on 2 cores, and one 91 us
       schematic run already took 8.9 s.
     - Medium
     - The offset bench lets the step grow during the hold, one extracted run
       must take at most 5 s before the budget is trusted, and the budget was
       counted again at 42 minutes (the plan, section Time budget of CI).
     - The CI run prints the time of each stage, and the first landing of the
       discriminator records the time of one extracted offset run.
     - Covered for the CI time, and the bound of one extracted run is
       missed. The offset bench lets the step grow to 1 us while FILT
       rests through the hold (commit 2b5bf68), every bench but the noise
       bench uses KLU (commit 23715a1), and the whole run extracts the block
       without wire resistance and reads the storage bench's release window
       from a latching switch with steps of up to 200 ps (commit 1e26621,
       study Run time of the discriminator benches, section Third round).
       ``.ci/run`` on a clean clone of commit 1fcfcf5 with an empty HOME,
       under ``taskset -c 0,1``, judged every row on the extraction and took
       3134 s: build 93 s, pytest 415 s, the discriminator sign-off 2577 s
       with 1456 s for the spec group and 1121 s for the faults group, which
       the C_az fault's 160 offset runs on one job set (1120 s). The stage
       times of ``.ci/run`` are printed on every landing. The plan's bound
       of 5 s for one extracted offset run is missed (7.3 to 9.1 s alone on
       one core without wire resistance), and the margin to the
       60 minutes is about 8 minutes (Discriminator sizing, section The
       whole run in CI).
   * - DR-10
     - With VTH at VCM the first inverter rests at its switching point after
       storage. Two inverters then draw about 45 uA at ff_cold and the block
       reaches about 163 uA.
     - Medium
     - The current bench puts VTH 4 mV above VCM, as in operation (the plan,
       section Benches).
     - The current row at three corners, with the supply current at
       VTH = VCM printed as an unbound figure.
     - Covered on the schematic. The current bench puts VTH 4 mV above VCM
       and prints the current at VTH equal to VCM unbound, in ``signoff run signoff/discriminator.toml`` on the block netlist (figures in Discriminator sizing, section Results, commit dc462f6).

The same review corrected the sum of the supply current items, which now comes
to 120 uA. The threshold storage arithmetic, the pattern centroids, the pair
headroom at 1.08 V, the gate leakage, the current-density values, the cut-off
at ff_cold, the noise and the area were checked and needed no change.

Cases from the second review
----------------------------

These cases were found by reading the plan, not by simulation. Where the part is not built, the rule is written into the reason
of the pending row that carries it, because the pending list may only narrow the
rows of the locked list.

.. list-table::
   :header-rows: 1
   :widths: 18 32 34 16

   * - Pending row
     - Failing case
     - Rule for the discriminator
     - Status
   * - ``discriminator:spec:release``
     - After storage the inverter chain can rest at the wrong rail until the
       preamplifier settles, and the output gate opens as soon as AZ falls.
       OUT can then show a false detection that the blanking row misses,
       because it counts OUT edges only while AZ is high.
     - OUT is released by a delayed AZ, after the input switches and the
       preamplifier have settled. The storage bench counts OUT edges in the
       50 ns after AZ falls, over 40 mismatch samples at every corner, with
       FILT driven only through its filter. The lock now holds this as the
       binding row release.
     - Covered on the schematic. The storage bench counts OUT edges in the
       50 ns after AZ falls with IN at rest, no source on FILT and VTH 4 mV
       above VCM, and none of 40 samples at any of the four corners has an
       edge in ``signoff run signoff/discriminator.toml`` on the block netlist at commit c8450e0. A run of the same bench at tt with VTH 4 mV below VCM
       counted one edge. ``test_storage_bench_counts_out_edges`` holds the count
       on a stand-in that toggles OUT.
   * - centroid check (no longer pending)
     - The centroid check trusts the device property of each unit instance.
       A unit map that swaps the wiring of two units keeps those properties
       and passes the centroid check, LVS and the offset row.
     - The check names each unit's device from the nets traced to its gate,
       source and drain in the GDS, not from the instance property. A case
       with the wiring of two units swapped must fail it.
     - Fixed. The check traces the gate, source and drain of every finger
       with klayout.db connectivity and names the device from the labelled
       nets. A unit whose property disagrees with its nets fails.
       ``test_swapped_wiring_fails`` exchanges the wiring of two units and
       must fail.
   * - ``discriminator:spec:offset``
     - The offset bench leaves VTH free. At VTH = VCM the first inverter sits
       at its switching point and its shorting switch has almost no voltage
       across it, so a leaky switch would pass.
     - The offset bench puts VTH at least 4 mV above VCM, as the current bench
       does, and FILT returns to VCM for the whole hold.
     - Covered on the schematic. The offset bench holds VTH 4 mV above VCM
       and FILT at VCM from 20 ns after AZ falls until the second ramp at
       90 us, and the offset row passes at all four corners in ``signoff run signoff/discriminator.toml`` on the block netlist at commit c8450e0.

Findings of the review of the block plan
----------------------------------------

The plan gained a section on blocks, a phase generator and new bench rules, and
was read again for them. The lock gained the corner ss_cold and the binding row
release. A finding stays open while the part that carries it is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - DR-11
     - At ss, 1.08 V and -40 C the 8/16 um input gate measures 4.3 kOhm and
       the 12 um feedback NMOS 3.7 kOhm, and 1.3 to 2 % of a VTH step is left
       after 10 ns against the 1 % row. The pair's Vgs there is 0.4 V, so a
       gate stored at 0.5 V leaves the tail about 0.1 V.
     - High
     - Switches sized at ss_cold (about 16/32 um and 24 um), the first
       inverter's short too. The common-mode feedback level moves near
       0.65 V, and ss_cold is a corner of every row, with mismatch for the
       offset and release rows.
     - The storage, offset and release rows at ss_cold, and the storage
       capacitor study swept over temperature at each process.
     - Partly covered. The input gates are sized at ss_cold (16/32 um per
       gate). The feedback switches are NMOS of 0.5 um, since a 0.13 um NMOS
       of 24 um measures 29 to 71 kOhm at ss_cold, and the CMFB holds the
       output common mode near 0.61 V against VCM rather than 0.65 V
       (Discriminator sizing, section Departures from the
       plan). The storage, offset and release rows pass at ss_cold on the
       schematic in ``signoff run signoff/discriminator.toml`` on the block netlist at commit c8450e0: 0.057 % left after 10 ns, offset mean 0.09 mV and
       sigma 0.04 mV over 40 samples, and no release edge in 40 samples. The
       storage capacitor study sweeps -40, 27 and 125 C at tt, ss and ff, and
       the worst residual of the drawn C_az is 0.16 % (ss, 125 C).
   * - DR-12
     - A capacitor array with a ring of dummy units needs about 3,150 um2 for
       C_az alone, and end dummies on every small device push the block over
       the 3,600 um2 stretch row.
     - Medium (stretch row)
     - Dummies only on matched groups, C_HPF and the coupling capacitor as
       single plates, C_az as one interleaved row with end dummies, and the
       area budgeted from measured footprints.
     - The area row, and a table of each cell's area from the built LEFs.
     - Covered, and the stretch row is missed. ``make test`` prints the
       table of each cell's area from its LEF (``python3 -m genmatch.area``,
       tested by ``tests/test_area.py``). At commit 9cc406e the block outline
       is 122.56 x 143.29 um, 17,562 um2, 4.9 times the 3,600 um2 budget,
       and the cells alone take 11,697 um2. The largest are the bias cell
       (3,446 um2, one row of the 1:16:8 mirror, 102.7 um wide) and the
       capacitor cell (2,671 um2, C_az as two unmatched arrays of eight
       6.5 um plates, not one interleaved row). The whole run in CI judges the area
       row on the drawn block and reports it missed (stretch).
   * - DR-13
     - A ringless cell fails the kit's latch-up rules (LU.a, LU.b) on its
       own, a PMOS PCell's own NWell floats in LVS, and a cell left out of the
       sign-off list is never checked.
     - Medium
     - No ringless cells. A cell request may hold several groups of one device
       type inside one ring, and every generated cell is signed off.
     - DRC and LVS of every cell of the block, and ``guard_ring: none``
       refused at validation.
     - Covered. Validation refuses ``guard_ring: none`` with the field
       named (``test_cell_without_ring_is_refused``, and the review case
       ``caps_without_ring`` in ``test_illegal_request_is_refused_with_its_field``).
       The ring check now also requires NWell under an ntap ring and over a
       PMOS cell's hole. Every cell of the block is signed off for DRC and
       LVS with sizes in ``signoff run signoff/discriminator.toml``, and the
       drawn block passes DRC, LVS and extraction in ``signoff run
       signoff/discriminator.toml -D
       block_layout=build/designs/discriminator/discriminator.gds --only
       drc,lvs,pex``, which ``make test`` runs.
   * - DR-14
     - A release at most 7.7 ns after AZ falls at ss_hot lands inside the
       offset bench's first ramp, so the up trip reads about 2 mV high and
       droop_mv about -1 mV at the corner where droop is judged.
     - Medium
     - The release comes 3 ns (ff_cold) to 10 ns (slow corners) after AZ
       falls, the ramps start 20 ns after it, and the bench fails unless OUT
       is low and steady before each ramp.
     - An offset bench test on a stand-in with a late release.
     - Covered on the schematic. In ngspice runs of the block netlist HOLD
       releases OUT 6.1, 6.6, 8.0 and 5.5 ns after AZ falls at tt, ss_hot,
       ss_cold and ff_cold. The offset bench
       starts its ramps 20 ns after AZ falls and voids a run unless OUT stays
       below a tenth of VDD before each ramp.
       ``test_offset_bench_voids_a_late_release`` releases a stand-in 17 ns
       after AZ falls at the wrong rail and must void. The offset row passes
       at all four corners in ``signoff run signoff/discriminator.toml`` on the block netlist at commit c8450e0.
   * - DR-15
     - The positive top plate meets two transmission gates while the negative
       one is the VCM port, so the twin router has no partner path for the
       storage plates and their capacitances cannot match within 2 %.
     - Medium
     - A replica transmission gate switches the negative plate from VCM to
       VCM, so both plates carry equal switch load and route as twins.
     - LVS of the block, and the storage plates' extracted capacitances
       within 2 % of each other.
     - Covered on the drawn block. A replica pair of transmission gates
       switches PLATEN from VCM to VCM, matched with the gates of PLATEP in
       ``disc_n013_gates`` and ``disc_p013_gates``, which now route the two
       plates as twins inside the cells too. The drawn block passes LVS in
       ``make test``, and ``tests/test_twin_capacitance.py`` holds PLATEP and
       PLATEN at 66.29 and 65.95 fF (0.51 %, commit 9cc406e), where the
       first layout gave 53.82 and 89.24 fF. The rows that depend on the
       plates are judged on the extraction in the whole run in CI (DR-9).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - DR-16
     - A dummy switch on the first inverter's input would keep its gate on
       through the 90 us hold and leak into INV1, which then drifts to its
       switching point at the fast corners.
     - High
     - The release step is cancelled by a small capacitor into INV1 from a
       phase that rises after AZFB falls, driven from AZFB through an
       inverter, with no dummy switch, and INV1's drift over the hold is
       shown at every corner and at ff, 1.08 V, 125 C.
     - The offset and release rows over 40 samples at every corner, and the
       drift table of the sizing note.
     - Covered on the second block's sizing, on the schematic only. A 2 fF
       MIM from AZFBB into INV1 and an inverter from AZFB are in the second
       block request ``discriminator_next``. ``python3
       studies/preamp_sizing.py candB_full stage1_length=0.3 rhpf_length=2
       cancel=2`` with offset and storage over 40 samples at every corner
       and the probe ``studies/preamp_probe/hold_drift.txt`` (commit
       3466ffb) meets the offset and release rows, and INV1 drifts 1.1 to
       85.0 mV over the hold, against 2.0 to 157.2 mV without the
       cancellation (Discriminator sizing, section Release step). Drawn in
       the present floorplan the block misses the release row in 3 of 160
       samples, because INV1 carries 15 fF of wiring (section Drawn in the
       present floorplan), so the whole run still judges the first block,
       which has no cancellation.
   * - DR-17
     - The delay levers listed in the plan were no faster on the block
       netlist, and the delay target did not count the wiring that the
       signal path will carry.
     - High
     - The target is the block netlist with the wiring budget attached,
       2.7 ns or less at every corner, and every lever is admitted with its
       delay at ss_cold, gain at ss_hot and storage residual at ss_cold.
     - The bench ``delay_budget`` at four corners, and the delay row after
       extraction in the whole run.
     - Covered for the sizing, open for the layout. ``signoff sim
       signoff/discriminator.toml delay_budget --schematic --corner
       tt,ss_hot,ss_cold,ff_cold`` on the second block gives 1.932, 2.093,
       2.344 and 1.858 ns (commit 3466ffb), and each lever's three figures
       are in Discriminator sizing, section Preamplifier sized for speed.
       The delay row after extraction stays on the pending list
       (``discriminator:spec:delay``) until the signal core is drawn.
   * - DR-18
     - INV1OUT reaches the second inverter in the logic cells and carries
       about seven times its wiring budget there.
     - Medium
     - Both inverters move into the signal core as a facing NMOS and PMOS
       cell pair, and INV2OUT leaves the core with a measured budget.
     - A wiring budget test on the built block, and the delay row after
       extraction.
     - Open. The signal core is not drawn yet (``discriminator:spec:delay``).
       The block request gives the plan's wiring budgets, and
       ``tests/test_block_budget.py`` reads them on the extraction of the
       present block with ``python3 -m genmatch.budget``: INV1OUT carries
       25.18 fF against its 3 fF, a listed miss until the core is drawn.
   * - DR-19
     - The CI budget left out the fault rebuilds and priced a storage run as
       an offset run.
     - Medium
     - The budget is counted again from measured run times, the extraction
       mode is chosen by measurement, and the release window is read by a
       latching bench element.
     - The stage times of ``.ci/run`` under ``taskset -c 0,1``, and a
       pending row with the measured time while it is over 60 minutes.
     - Covered; see DR-9 for the measured times.
   * - DR-20
     - S2OUT's stored level spreads by stage 2's offset times its gain, so a
       rest-depth device with a fixed onset conducts in some samples, and a
       nominal run cannot show it.
     - Medium
     - A rest-depth limit needs a level sampled during storage or a
       differential limit in stage 1, and is admitted only on the release
       and offset rows over 40 samples at every corner.
     - The release and offset rows over 40 samples at every corner.
     - Covered by not adding one. No rest-depth limit was tried. The
       release and offset rows over 40 samples at every corner in the
       candB_full run of DR-16 have no release edge and no voided offset
       run on the schematic.
   * - DR-21
     - A storage that begins while the comparator fires leaves S2OUT and
       the stage 1 gates short of their stored levels.
     - High
     - S2OUT reset to S2DIODE as storage begins; input gates a quarter wider.
     - Rows ``offset_after_pulse`` and ``storage_rising``.
     - Covered.
