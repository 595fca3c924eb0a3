# genmatch

genmatch generates matched-device layouts on IHP SG13G2 from a YAML cell request: differential pairs, mirrors, capacitor and resistor arrays with dummies, guard rings and twin-routed wires. Each cell comes out as a GDS (built, never committed), a SPICE netlist, a LEF and a placement record. The library is proven by building an auto-zeroed particle discriminator from its cells and signing it off after extraction over corners and mismatch.

## Set-up on a fresh machine

```
make          # builds every request in cells/ and designs/discriminator/cells/, the block's netlist and layout, and the second block's netlist
make test     # pytest, the own checks, signoff run on signoff/primitives.toml and signoff/discriminator.toml
```

`make` prints how long the build took. `.ci/run` installs the Python packages (`python3 -m pip install -e ".[test]"`) and runs the same two commands.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction with Magic, benches in ngspice over corners |
| KLayout | the SG13_dev PCells (`klayout -zz -r`) and the `klayout` Python package |
| Magic, netgen, ngspice | run by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | devices, rules and models |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of unmet figures and of parts not built yet.

## A cell

```
python3 -m genmatch build cells/pair_n_abba.yaml build/cells/pair_n_abba
```

A request that is wrong in any field stops with a message naming the field and writes nothing. Outputs are built in a temporary folder and renamed at the end.

| path | contents |
|---|---|
| `cells/` | cell requests |
| `genmatch/` | request validation, leaves, placement, ring, wiring and views |
| `benches/` | ngspice benches of the catalog cells, run by `signoff` |
| `views/` | the generated SPICE and LEF of the catalog, which `signoff` compares with a fresh build |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `designs/discriminator/` | the discriminator's block request, its cell requests, benches and sizing note |
| `doc/` | the design review table and notes, the layout renderer and the block picture it generated |
| `studies/` | sizing studies, each a script run from the root and a short report, such as `filter.py` and `filter.md` for the input filter |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote |

## Catalog

| cell | devices | pattern |
|---|---|---|
| `pair_n_abba` | NMOS pair, 2 x 12/0.5 um per side in 4 fingers | `D A B B A D`, ptap ring |
| `pair_p_2d` | PMOS pair, 4 x 6/0.5 um per side in 2 fingers | `D A B B A D` over `D B A A B D`, ntap ring on VDD |
| `mirror_n_1to4` | NMOS 1:4 mirror, 2/1 um units in 2 fingers | `D B B A B B D`, ptap ring on VSS inside an ntap ring on VDD |
| `mirror_n_1to8` | NMOS 1:8 mirror, 8/1 um units in 4 fingers, 100 uA in and 800 uA out | `D B B B B A B B B B D`, ptap ring on VSS inside an ntap ring on VDD |
| `res_pair` | two Rppd resistors, 2 x 1/20 um in parallel each | `D A B B A D`, ptap ring |
| `caps_1248` | 1:2:4:8 MIM array, 4 x 4 um units with a common top plate | 5 x 3 units in a ring of dummy units, ptap ring |

Each cell is signed off on its DRC, LVS with sizes and its matching row after extraction, at tt, ss_hot and ff_cold. `mirror_n_1to8` is signed off on DRC and LVS only, because the lock has no row for it; `make test` prints its ratio error (`mirror_1to8.ratio_err_pct`) on the extracted netlist at the three corners with `signoff sim`, which judges nothing. `python3 -m genmatch check build/cells/NAME` runs our own centroid, dummy, current-density and ring checks. `make test` runs them on every cell through `make check`, which passes `--applicable`, so that a check the cell's request gives nothing to judge is left out with a `LEFT OUT` line naming it, and then checks the current density of the drawn block's own wiring. The dummy check compares the rows of the GDS with the request's grid, rows of dummies included, and takes a unit as a dummy only when its terminals are on the dummy nets. The ring check also requires NWell under an ntap ring and over a PMOS cell's hole, and no tap more than 6 um beyond a contact (the kit's latch-up rules LU.c1 and LU.d). `tests/test_coupling.py` holds each twin's coupling to every other net on Magic's extraction within 10 % or 0.05 fF of its partner's, and `tests/test_legal_requests.py` builds the legal requests of a random draw and runs them through the own checks and `signoff`'s DRC and LVS. Planted faults in `signoff/primitives.toml` must trip each of these checks (a unit off the centroid, a dummy left out, a narrowed wire, a cut ring).

`genmatch/router.py` is an A* maze router on a grid of Metal1 (horizontal), Metal2 (vertical) and Metal3 (horizontal) tracks, 0.44 to 0.5 um apart and aligned to the unit pins. Each pin reaches the grid through a fixed Metal1 stub and Via1. Nets are routed in a fixed order, lean twin pairs first and then the largest declared current first, and a net that cannot be routed moves to the front for a bounded number of rounds before the build stops naming it. A net gets as many tracks side by side, and as many cuts at each via, as its declared current needs (SG13G2 Process Specification, section 2.15).

A net's declared current is shared evenly over the matched units whose terminal is on it, and a MOS unit's share divides over its diffusion strips by the gates each strip borders (`request.strip_current`). Each access stub and its Via1 cuts are sized for its strip's share, and no routed Metal1 joins a stub. A request whose share exceeds what the PCell's own strip carries (its 0.16 um Metal1 and its contacts) is refused, naming `currents.NET`. The current-density check judges the strips, their contacts and their stubs by the same shares and every other shape of the net by the whole current, on every metal and cut layer from Metal1 and Cont up to TopMetal1 and TopVia1. TopMetal1 carries 15 mA per um of width and is at least 1.64 um wide, and a TopVia1 cut carries 1.4 mA. A layer that carries a judged net but has no limit in `genmatch/tech.py`, such as TopMetal2, fails the check with `cannot judge NET on LAYER`.

`python3 -m genmatch check-block designs/discriminator/discriminator.yaml build/designs/discriminator` runs the same check on the drawn block. Nets are traced through the whole layout and named by the top cell's own labels (the ports and `labels`) and by the port labels of the cells they join, through the request's map of instance ports to block nets. Only the top cell's own shapes are judged, at the block net's declared current, because each cell's wiring is judged by the cell's own check at the cell's currents. A net that declares no current is judged at 0 A and named in the result. A label of a net that the request does not declare, a port or label that has no label in the layout, a named net with no block wiring, a net joining two or more cells that no label names, and block wiring that belongs to no net of the request all fail the check. A net inside one cell without any block wiring is named in the result. In the discriminator all 44 block nets are judged.

Every cell sits in a closed tap ring drawn by `genmatch/guard_ring.py`: ptap in the substrate, ntap in NWell, or a ptap ring inside an ntap ring with its own NWell (`guard_ring: double` with `guard_net`). Contacts run along all four sides, Metal1 covers the ring, and a label ties it to the bulk net. The ring's Metal1 carries the declared current of its net and is widened outward where that needs more than the tap's 0.36 um. The ring lies on the outermost routing tracks, so the bulk net and the dummies reach it directly. A guard net that the devices use too reaches the outer ring through a Metal2 strap across the inner ring, which the router takes as that net's target. A request without a ring (`guard_ring: none`) is refused at validation, because a cell without its own ties fails the kit's latch-up rules LU.a and LU.b and leaves a PMOS well untied in LVS.

Nets whose pins in a row leave the units on one track get a comb: a Metal3 spine beside the row and a Metal2 branch from each pin. Twin nets get adjacent spines with a bulk shield on each side, and every branch runs on to the farther spine, so both nets have equal lengths and via counts and each spine has its twin on one side and the bulk on the other. Each shield is tied to the bulk from both of its ends. Their branches follow the pattern's A and B exchange. Rows are joined by A*, and a twin's join is the mirror of its partner's about the array axis, which touches no unit. A join keeps a free column beside other nets' Metal2, so that one twin does not pass closer to a third net than the other.

The shields load a twin net with the bulk along its whole spine, which suits a storage plate, where matching is all, but not a stage 1 output, whose capacitance sets the delay. A MOS or Rppd twin pair may therefore be routed lean, written with the style after its nets, such as `twins: [[INP, INN], [OUTN, OUTP, lean]]`, in a plain request or a row cell. A lean pair has no shield. Its spines lie on the two tracks next to the access track, and along them, from two columns before their start to two columns past their end, no other net takes the two tracks on either side on Metal3, nor the spine tracks and the two beyond them on Metal1 (`LEAN_TRACKS`). The spines change tracks wherever the units along the row change from one net's to the other's, so each net has the near track over its own units and the far one over its twin's, and every branch stops at the near track. At a change both nets drop to Metal1 under the track they leave and rise by Metal2 onto the other, and each net takes either part of the change at every other one. Both nets then have equal lengths and via counts, and each lies over the exchanged units where its twin lies. A row that does not begin and end with units of one net, or a change that finds no free columns between the pins, gets branches that run on to the far spine instead. In a cell of several rows the first net has the near track at the ends of every row, so that the joins between rows stay mirrors, and a row whose end units are the twin's has all its branches on the far track. Lean pairs are routed before every other net, and the other nets' branches cross their spines on Metal2. Any other style is refused, naming the pair (`twins.1`), and so is a lean capacitor pair, whose plates are drawn as mirrors or as shielded combs. A block request refuses `lean` as well, because the block router keeps every twin four tracks from every net, its partner included, and draws no adjacent pair.

`tests/test_lean_twins.py` builds `pair_n_abba` and `pair_p_2d` and the same requests with their drains routed lean (`tests/cases/request/pair_n_abba_lean.yaml` and `pair_p_2d_lean.yaml`), extracts all four with `signoff extract` and prints each net's capacitance in both styles. It holds every twin pair within 2 % and every twin's coupling to every other net within 10 % or 0.05 fF of its partner's, and each lean net below its shielded value. On the layout of commit 2aa8d22 (`python3 -m pytest -s tests/test_lean_twins.py`) the figures are these.

| net | `pair_n_abba` (fF) | `pair_n_abba_lean` (fF) | `pair_p_2d` (fF) | `pair_p_2d_lean` (fF) |
|---|---|---|---|---|
| OUTN | 8.12 | 6.63 | 10.85 | 11.11 |
| OUTP | 7.99 | 6.61 | 10.79 | 11.17 |
| INP | 8.20 | 8.20 | 11.38 | 11.70 |
| INN | 8.06 | 8.07 | 11.27 | 11.40 |
| TAIL | 7.68 | 10.07 | 10.30 | 15.72 |
| bulk (VSS, VDD) | 17.91 | 13.67 | 29.05 | 22.05 |

In one row the lean outputs carry 17 to 18 % less than the shielded ones, match to 0.41 % and couple alike. In two rows they carry more, because the four changes of track and TAIL's branches across the lean spines add more than the shields took (2.4 fF more to TAIL and 0.9 fF more between the twins against 3.3 fF less to VDD), and INP and INN no longer match (2.66 %, INP taking 1.66 fF from the outputs where INN takes 1.03 fF). These are listed misses.

A net on the same terminal of both twin devices, such as the tail of a pair, gets a fed comb: its spine is cut into one segment for each pair of units that the pattern exchanges, each segment is fed at its middle from a trunk on the next track, and the port label sits at the trunk's middle. Both units of a pair then see the same wire resistance to the port. The pins of the bulk net, such as the sources of a mirror, each drop to the ring on their own path, so no unit's return current passes through another unit's wire. Strips of one unit that lie closer together than a via block of the net share one path.

Capacitor units carry a fixed via stack from the bottom plate down to a Metal3 pad, and their top plates are joined by a TopMetal1 mesh. The mesh draws every top plate at least 1.64 um wide both ways, as rule TM1.a of the kit's SG13G2 Layout Rules requires, and joins each pair of neighbouring plates, dummies included, by a strap of that width, so the plates of one array are one piece of TopMetal1. The PCell's plate only covers its Vmim cuts, so a MIM side under 2.4 um, which holds one row of cuts, gets a plate 1.26 um wide, which the mesh widens about its centre. Units are placed with their Metal5 plates at least 0.8 um apart and the mesh's plates as far apart as TM1.b requires. The via stack and its pin sit at the MIM's centre taken down to the 5 nm grid, so a side that is an odd multiple of 5 nm (`tests/cases/request/caps_odd_grid_sides.yaml`) still builds on the grid. A unit holds 1.3 to 5625 um2 of MIM (MIM.f and MIM.g), so a request outside these areas, such as 1.14 by 1.14 um units, is refused, naming `l`.

Capacitor arrays, also those given by rows, sit in a ring of dummy units as deep as `dummies`. Dummy capacitors share the top plate and tie their bottom plates to the bulk net by a Metal1 bar to the nearest ring side, which passes over other dummies only, so every top plate sees the same neighbours. Twin bottom plates are routed as mirrors where a mirror serves: the first net by A*, its twin by the mirror of every path about the array centre or an axis that maps the first net's units onto the twin's and has the first net's units on one side of it only. Where no mirror serves, as in a single row ABBA or the cross-quad of rows AB and BA, the twins follow the pattern's A and B exchange as MOS twins do. Each row gets twin combs below its pads, under the row's own plates, and each pad drops by a Via2 to its Metal2 branch. The spines have a bulk shield on each side, the inner one clear of the pads, and the rows are joined as the combs above are, so both nets have equal lengths and via counts.

`tests/test_exchanged_twins.py` builds the three requests of the second draw that need the exchange, extracts them with `signoff extract` and holds each pair's wiring capacitance within 2 % and each twin's coupling to every other net within 10 % or 0.05 fF of its partner's. At commit e3b23da (`python3 -m pytest tests/test_exchanged_twins.py`, the totals read with `genmatch.twincap`) the cross-quads match to 0.10 % and 0.06 % and couple alike. The single row ABBA is a listed miss at 4.4 % (GP 16.99 fF, GN 16.28 fF), because its outer A plates face dummy plates where the B plates face each other, so GP takes 0.7 fF more from VSS. The router does not make that up, and a matched capacitor pair is best drawn as a cross-quad.

## Row cells

A row cell holds several groups of one device type in one array inside one ring (and one NWell for PMOS), so that a block keeps its many small devices in few rings. Switches, inverters, an output gate, a bias diode and a single capacitor plate are groups too. A request with `groups` is a row cell.

```yaml
name: rows_nmos
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 12.0
    l: 0.5
    fingers: 4
    devices: {A: {d: OUTN, g: INP, s: TAIL}, B: {d: OUTP, g: INN, s: TAIL}}
    pattern: ABBA
    dummies: 1
  tail:
    matched: false
    w: 8.0
    l: 0.5
    fingers: 4
    devices: {T: {d: TAIL, g: NB, s: VSS}}
    pattern: TT
twins: [[INP, INN], [OUTN, OUTP]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6, INP: 0, INN: 0, NB: 0, VSS: 60e-6}
```

Each group has its own size, arrangement and nets (`w`, `l`, `fingers`, `devices`, one of `pattern`, `rows` or `ratio`, and `ratio_rows` for a folded ratio), which a row cell does not take at its top level. A matched group is held to the common centroid and has dummies at both ends of its rows (`dummies`, 1 unless given, and at least 1). An unmatched group has neither, and its letters may come in any order. Device letters are unique over the cell, while `twins` and `currents` belong to the whole cell, and a twin pair must be two devices of one matched group. A wrong field is named with its group, such as `groups.tail.dummies: an unmatched group has no dummies`.

The groups of a MOS row cell share one channel length. The length sets the strip spacing and with it the routing grid's column pitch, so a different `l` is refused, naming `groups.NAME.l`.

Fingers under 0.3 um wide get a dog-bone diffusion from the kit's PCell, which spreads their strips 60 nm further apart (570 nm against 510 nm at l = 0.13 um), so groups that mix them with wider fingers need different pitches. Such a cell takes the narrowest of these pitches at which every group's stubs fit. A strip off its column reaches it by a Metal1 jog along its access track, and the columns of each unit are placed so that the jogs grow evenly towards both ends of the unit. The jog is part of the strip's stub, which is sized for the strip's share and judged by it. Where at every one of these pitches the jogs of some group would come closer to the next stub than M1.b (SG13G2 Layout Rules) allows, the build stops naming `groups.NAME.fingers`. At l = 0.13 um a cell can mix both kinds of finger as long as all its narrow groups or all its wide groups have at most four fingers.

A group may name `device` only as the cell's own device type. Every capacitor group has one top plate net of its own, which no other group shares and no bottom plate joins, because top plates are joined on TopMetal1 only, where the router does not reach.

Each group is placed as its own band of rows, the first group at the bottom and the others stacked above it in the order given. Every band is centred on the first band's axis, with every unit on the 5 nm grid and every pin on the routing grid. Two MOS or Rppd bands are as far apart as the tracks beside both of them need, and two capacitor bands are as far apart as two plates of one array. A matched capacitor group sits in its own ring of dummy units, and the dummies of a band with other bands above and below it are tied to the left or right ring side only, so that no tie passes over another band.

The router joins every net over the whole cell, so nets may span groups. Where a twin pair's pins leave some rows downwards and others upwards, the first net's spine is the lower one in every row, so that the twin of a join between rows stays the mirror of its partner. Capacitor twins are mirrored about their own group's array, or follow the exchange where no mirror of it serves. A net's current is shared over the units of each group on it, so every group on a net is sized for the whole declared current.

The SPICE view has one `X` line per unit, dummies of matched groups included, each with its group's own `w`, `l` and `ng`. Each unit instance carries its group name in a second GDS property, and the placement record gives each unit's group. The centroid check holds each matched group's devices to the centre of that group's own units, and names the unmatched groups it does not judge. A cell without a matched group leaves it nothing to judge, which fails, so `make check` leaves the centroid check out for such a cell as `--applicable` reads it from the request, and the dummy check then requires each unit of an unmatched group to be the device that its nets make it. The dummy check compares each group's rows with the group's own grid, and refuses any dummy in an unmatched group. Both checks fail on a unit whose group property is missing or is not its device's group. The ring and current-density checks take the whole cell as before. `tests/cases/groups/` holds good and refused row-cell requests. The good ones are built and signed off on DRC and LVS in `tests/test_legal_requests.py`, and `tests/test_row_cells.py` tests their validation, views and checks.

## Folded ratios

A matched MOS ratio, in a plain request or in a group of a row cell, may be folded into several rows of equal length with `ratio_rows`, so that a group of many units does not make one long row. The rows are point-symmetric about the array centre. Each unit's mirror through the centre is a unit of the same device, so every device's centroid lies on the array centre in x and in y. Where the row count and the row length are both odd, the device that a single ratioed row keeps in the middle takes the centre unit. That device's units are placed on the pairs of places nearest the centre, and the other devices follow in order of increasing count. Every row has `dummies` at both ends, as the rows of a `rows` group have.

```yaml
  bias:
    matched: true
    w: 2.0
    l: 1.0
    devices:
      A: {d: IBIAS, g: IBIAS, s: VSS}
      T: {d: TAIL1, g: IBIAS, s: VSS}
      S: {d: TAIL2, g: IBIAS, s: VSS}
    ratio: {A: 2, T: 32, S: 16}
    ratio_rows: 2
    dummies: 1
```

This group is built as `DTTTTTTTTSSSSASSSSTTTTTTTTD` twice, and `{A: 1, B: 4, C: 10}` in three rows as `CCBCC`, `CBABC` and `CCBCC` between their dummies. Without `ratio_rows`, or with 1, the group is the single ratioed row as before. The count is a field of its own rather than an integer `rows`, because `rows` already gives the rows by hand and a group takes exactly one of `pattern`, `rows` or `ratio`. Written by hand, `rows` still folds a group to any arrangement that holds the centroid, while `ratio_rows` works the arrangement out from the counts and refuses a count that cannot hold it.

An even number of rows, or rows of even length, leaves no unit on the centre, and every unit then lies an odd number of half pitches from it in that axis, so a device of an odd count cannot be centred. Such a group is folded by halving its unit and doubling every count, which keeps each device's width. As in a single row, only one device of an odd count is taken, although some ratios with more, such as 1:3:5 in one row of nine or in three rows of three, have a common centroid that is not point-symmetric (`tests/test_placement.py` keeps the single row as a listed miss). The refusals name the field.

| request | message |
|---|---|
| `ratio: {A: 1, T: 16, S: 8}`, `ratio_rows: 2` | `groups.bias.ratio_rows: no common centroid in 2 rows: device A has an odd unit count, where an even number of rows centres only even counts (halve the unit and double every count)` |
| 25 units in 3 rows | `groups.bias.ratio_rows: 25 units do not fill 3 rows of equal length` |
| `{A: 3, T: 32, S: 15}` in 5 rows | `groups.bias.ratio_rows: no common centroid in 5 rows of 10 units: devices A, S have odd unit counts, where rows of even length centre only even counts` |
| `{A: 1, B: 3, C: 5}` in 3 rows | `ratio_rows: no point-symmetric arrangement in 3 rows: devices A, B, C have odd unit counts, and only one device can take the centre unit` |
| 0, -1, 2.0, `two` | `groups.bias.ratio_rows: must be an integer of at least 1, got 0` |
| beside `pattern` or `rows` | `groups.cmfb_tails.ratio_rows: folds a ratio into rows, where pattern gives the rows itself` |
| an unmatched group | `groups.bias.ratio_rows: folds a matched group about its common centroid, where an unmatched group gives its rows with rows` |
| a capacitor ratio | `ratio_rows: a capacitor array takes its own rows about its one odd device; give rows to choose them` |
| a Rppd ratio | `ratio_rows: folds a MOS ratio only, not a rppd one; give rows to choose them` |
| at the top of a row cell | `ratio_rows: is given in each group of a row cell, not for the whole cell` |

The folded groups route, build and pass the own checks like other groups of several rows. The centroid check holds every device to the centre of its group's units in both axes, and the dummy check compares every row with the group's grid. The bias group of `disc_n1` folded into two rows (`tests/cases/groups/rows_disc_n1_bias_two_rows.yaml`) has the same devices, nets and currents, with its 4/1 um units in two fingers halved to 2/1 um in one finger and its counts doubled, so A, T and S keep 4, 64 and 32 um of width. The same group with its own units folds into five rows of five (`rows_disc_n1_bias_five_rows.yaml`, A at the centre, S around it and T outside). The outlines below are the SIZE lines of the LEF views that `python3 -m genmatch build` writes for each request at commit e3b23da.

| cell | bias rows | width (um) | height (um) | area (um2) |
|---|---|---:|---:|---:|
| `disc_n1` | 1 of 25 units and 2 dummies | 102.68 | 33.56 | 3445.94 |
| `rows_disc_n1_bias_two_rows` | 2 of 25 half units and 2 dummies | 65.42 | 44.56 | 2915.12 |
| `rows_disc_n1_bias_five_rows` | 5 of 5 units and 2 dummies | 29.08 | 77.56 | 2255.44 |
| `mirror_1to4to10_three_rows` | 3 of 5 units and 2 dummies | 29.08 | 30.56 | 888.68 |

These cells are in `tests/test_legal_requests.py`, which builds them, runs the own checks and signs them off for DRC and LVS, and refuses `rows_disc_n1_bias_odd_count.yaml`, the 1:16:8 group asked in two rows. `tests/test_folded_rows.py` tests the arrangement, every refusal, and the built cells' centroids in both axes from the unit instances, with a unit moved up by 5 nm failing the centroid check in y only. The discriminator keeps `disc_n1` in one row.

## The discriminator

The auto-zeroed particle discriminator is the first block built from the library. Its architecture follows Zaki, Du and Nihtianov, "Low-Power High Time Resolution Charge Detection ROIC in 40nm CMOS Technology" (sections II and III), and its limits are those of `signoff/discriminator.limits.toml`.

| port | direction | description |
|---|---|---|
| IN | input | CSA output |
| FILT | inout | filter output, also the test input of the gain and noise benches |
| VCM | input | 0.6 V reference, filter return and common mode, from a low-impedance source |
| VTH | input | threshold reference, VCM plus the threshold, from a low-impedance source |
| AZ | input | high for the storage phase |
| IBIAS | input | 5 uA sunk by the block |
| OUT | output | detection, held low while AZ is high, drives 20 fF |
| VDD, VSS | supply | 1.2 V |

Every storage phase switches VTH and VCM onto the two C_az of 515 fF, and the stored threshold must settle within the 10 ns phase, so both need sources of low impedance. A resistive divider or a DAC with a high output resistance lengthens the storage and can leave more than the storage row allows. Every figure of the block is measured with ideal sources on VTH and VCM.

The block request `designs/discriminator/discriminator.yaml` is the single source of the block's netlist. It names the block's ports, the inner nets that benches probe (`labels`), each instance with its cell request under `designs/discriminator/cells/` and its slot, the nets that join instance ports with a declared current each, and the twin pairs. `python3 -m genmatch block REQUEST OUT` writes `OUT/NAME.spice` from it: the generated subcircuits of its cells, then `.subckt NAME` with one `X` line per instance. A block request that is wrong in any field stops with the field named and writes nothing, for example an unknown cell, a port on two nets, a cell port on no net, a block port that reaches nothing or a twin that names no net of the block. No device of the block lies outside a cell.

The block has ten row cells, one for each device type and channel length, listed with their groups in Discriminator sizing, section Cells. Every cell is drawn, passes the own checks, and is judged by `signoff run signoff/discriminator.toml` for DRC and for LVS with sizes.

A second block request, `designs/discriminator/discriminator_next.yaml` (block `discriminator_next`), holds the preamplifier sized for speed and the first inverter's release step cancelled. It reuses `disc_n1`, `disc_caps`, `disc_n013_gates` and `disc_p013_gates` and adds eight row cells: `next_n03` (both stage pairs), `next_n05` (the feedback switches, the CMFB pairs and the short), `next_p03` (the stage 1 loads), `next_p05` (the CMFB diodes and the stage 2 mirror), `next_rhpf`, `next_n013_logic` and `next_p013_logic` (with the cancelling inverter) and `next_cancel` (the cancelling MIM). Discriminator sizing, section The second block, says what moved where. The new cells are drawn, checked and signed off for DRC and LVS like the others. The block itself is not drawn, because drawn in the slot rows of the first block it misses the gain, storage or release row that the first block meets (Discriminator sizing, section Drawn in the present floorplan), so the discriminator keeps its present sizing until the signal core is drawn. `make` writes its netlist (`build/designs/discriminator/discriminator_next.spice`), and `signoff/discriminator.toml` names it as a cell without a layout, which DRC, LVS and extraction note as not laid out and leave out. The bench `delay_budget` runs on it, and every other bench on the first block.

### Block layout

With `--layout` (as `make` runs it) the same command writes `OUT/NAME.gds` (top cell `NAME`) and `OUT/NAME.lef` from the built cells too. Each cell's GDS is placed unchanged by its slot, rows from the bottom and columns from the left, with 3 um between cells and between rows. Every row is centred on the block's vertical axis, and a cell then moves by less than 0.25 um so that its Metal3 tracks lie on the block's 0.5 um grid and each of its Metal3 pins holds a whole pad around a grid node.

Block nets are routed by the cells' A* router on a second layer stack: Metal3 (horizontal), Metal4 (vertical) and Metal5 (horizontal), with Via3 and Via4, whose rules in the kit are those of Metal3 and Via2. Every shape of a cell on these layers is fixed metal. Grid nodes whose pad overlaps a pin of the net being routed are its access nodes, and nodes whose pad comes nearer than the spacing to any other fixed metal are free for no net. Pins on other layers are brought to the stack as follows.

| pin | access |
|---|---|
| Metal3 | the pin as drawn |
| Metal2 | a Via2 on the cell's Metal2 run and a Metal3 bar from it to the nearest grid node |
| Metal1 ring (VDD, VSS) | a Via1, Metal2, Via2 and Metal3 stack on the middle of the ring's bottom and top sides, where the cell's Metal2 and Metal3 leave room |
| TopMetal1 plate (FILT, PLATEP, PLATEN, INV1, HOLDDELAY, RSTDELAY) | a TopMetal1 strap from the net's leftmost plate out of the capacitor cell, and a TopVia1 onto a Metal5 landing in the gap beside it |

Widths and cuts follow the declared currents as in the cells. The twin pairs of the request are routed first, each pair one net after the other. No other net comes within four tracks (2 um) of a twin net on any layer, and a twin keeps the same distance from its partner and from other nets' pins except at its own pins. After a pair is routed, the net with less wire on a layer gets dead-end wire there until both have as much, so the pair's capacitances match. The gates cells and the loads cell route PLATEP and PLATEN, and S1N and S1P, as twins inside the cells too. Under, between and within 1 um of a capacitor's Metal5 bottom plate only the net of the Metal3 pins under that plate may pass. The nets in the block's `quiet` list (G1P, G1N and INV1 in the discriminator) are routed after the twins and keep the same four tracks from every other net. No other net's block wire passes over or within 0.5 um of their wiring inside a cell, which the block reads from each cell's route record, nor under or within 0.5 um of a TopMetal1 strap from a capacitor's top plate. These rules keep most of the stage 2 output and the inverter chain off the stage 1 gates, where a femtofarad of coupling closes a loop around the whole gain. `tests/test_twin_capacitance.py` extracts the built block with `signoff run ... --only pex`, sums each twin net's capacitance with `python3 -m genmatch.twincap` and holds every pair within 2 %. `tests/test_stage1_coupling.py` compares each stage 1 twin's coupling to every other net with its partner's (within 10 % or 0.05 fF), and both pairs are listed misses, because G1P takes 1.24 fF from IN where G1N takes none, G1N takes 0.40 fF from S2OUT where G1P takes none, and S1P takes 1.07 fF from VCM where S1N takes 0.35 fF (layout of commit 9cc406e). Ports and the inner nets in `labels` get a pin shape and a label on a node of their routed metal, so a bench reaches `xdut.NET` on the extracted netlist as on the schematic. The build is deterministic, and `tests/test_block_layout.py` builds the block twice and compares the bytes.

A block net may carry a wiring budget in fF (`budget`), as in `S1N: {pins: [stage1.S1N, loads.S1N, stage2.S1N], current: 40e-6, budget: 4}`. The budget changes neither the block's netlist nor its layout. A budget that is not a positive finite number is refused, naming `nets.NET.budget`. `python3 -m genmatch.budget REQUEST NETLIST` reads an extracted netlist of the block and adds up, for each budgeted net, every wiring capacitor with a terminal on one of the net's pieces. A node is a piece of NET when its name in upper case is NET or begins with NET and a double underscore, so INV1 takes none of INV1OUT's pieces and INV1OUT none of INV1's. A capacitor between two pieces of one net counts once. Magic writes wiring as C lines and the kit's MIM capacitors as X lines, so the devices are left out and every C line must read as two nodes and a value. The command prints each net's wiring beside its budget and exits 1 naming every net over budget. A missing netlist, a C line that does not read, a budgeted net with no piece in the netlist and a request without a budget stop it with exit 2.

The discriminator's request carries the budgets of the plan (genmatch architecture, section Signal core). `tests/test_block_budget.py` extracts the built block with `signoff run ... --only pex` and holds each net to its budget. All six are listed misses on the layout of commit 0feae58.

| net | budget (fF) | extracted wiring (fF) |
|---|---:|---:|
| S1N | 4 | 30.53 |
| S1P | 4 | 30.42 |
| S2OUT | 4 | 24.96 |
| S2DIODE | 3 | 14.54 |
| INV1OUT | 3 | 25.18 |
| INV1 | 2 | 12.25 |

`tests/test_block_budget.py` also draws one straight Metal1 wire, 100 by 2 um over bare substrate (`tests/cases/budget/wire.py`), extracts it with `signoff extract` and compares the reader's sum with the area and fringe capacitance that the kit's Magic technology file (IHP SG13G2: Open Source rules and DRC, section extract) gives for Metal1 to substrate (35.015 aF/um2 and 39.585 aF/um). Both give 15.08 fF. Because Magic extracts with these very figures, the comparison checks the reader's units and sums, not the extractor.

`signoff/discriminator.toml` names the drawn block (`build/designs/discriminator/discriminator.gds`) as the discriminator's layout, so the whole run in `make test` signs it off for DRC, LVS and extraction and judges every row on its extracted netlist, mismatch included. The extraction leaves out wire resistance (`parasitics = "c"`), which halves the time of an extracted run; Discriminator sizing, section Extraction without wire resistance, compares every row in both modes. `signoff sim signoff/discriminator.toml BENCH` runs a bench on the same extraction, and with `--schematic` on the block netlist. The rows that still miss are open in `signoff/pending`. The planted fault `cmfb_open` leaves CMFB's wire out of the block layout and has two entries: LVS must fail, and so must the gain row.

The locked offset and storage rows store from a comparator at rest. `signoff/discriminator.toml` adds two rows of our own, with the same limits, whose storage begins while the comparator fires. `offset_after_pulse` runs the offset bench after a cycle of 1 us, with the storage beginning 6 ns into a test pulse of twice the paper's amplitude (58.9 mV), over 40 samples at ss_hot. `storage_rising` runs the storage bench with VTH rising by 15.3 mV after a subtraction phase of 20 ns, in which the comparator fires and stage 2 reaches its upper rail, at the four corners.

The benches under `designs/discriminator/benches/` are plain ngspice decks:

| bench | figures | method |
|---|---|---|
| `filter.sp` | fc_mhz, amp_mv | `.ac` of IN to FILT with the discriminator attached, and the peak of FILT for the test pulse (29.45 mV, 2.56 ns linear rise, 286.91 ns half-height width); C_Disc in both phases is printed too |
| `gain.sp` | a0_db | FILT to S2OUT at 100 kHz in the subtraction phase, with G1P, G1N and INV1 held at their storage-phase voltages through 100 MOhm; a held point more than 5 mV off voids the run, unless the gain there is below 0 dB, which is reported since it fails the row at any point |
| `noise.sp` | vn_mv | `.noise` at the same held point, 10 kHz to 10 GHz, divided by the gain at 100 kHz |
| `current.sp` | idd_ua | supply current in the subtraction phase with VTH 4 mV above VCM, IBIAS fed from the same supply; the current at VTH equal to VCM is printed unbound |
| `delay.sp` | td_ns | the test pulse on IN, VTH at half the filtered amplitude found by a first run, then FILT crossing VTH to OUT crossing mid-rail; OUT never crossing, or high before the crossing, voids the run |
| `gain_step.sp` | a0_step_db | 0.2 mV steps on FILT after a storage phase, compared once with the gain bench by `tests/test_discriminator.py` |
| `offset.sp` | vos_mv, droop_mv | storage for 10 ns with VTH 4 mV above VCM and FILT at VCM, then FILT ramped up and down through VTH at 0.05 mV/ns from 20 ns after AZ falls and again after a 90 us hold at VCM; each trip is the mean of the up and down crossings of OUT, vos_mv is the second trip less VTH and droop_mv the second less the first; OUT above a tenth of VDD before a ramp, or more than one crossing each way, voids the run. With `cycle` the block first stores in the operating point and holds for the cycle, and the measured storage follows with IN carrying the test pulse at `pulse_amp` from 6 ns before AZ rises; FILT then follows the block's own filter until 10 ns after AZ falls, and pulse_filt_mv is its peak before AZ rises |
| `storage.sp` | residual_pct, out_edges, release_edges | a 10 ns storage phase after a step of VTH (`vth_step`, 15.3 mV down unless a row gives it) and a subtraction phase (`subtraction`, 10 ns unless a row gives it), the part of the step missing from the stored differential across the two C_az as AZ falls; OUT edges while AZ is high, and in the 50 ns after AZ falls with IN at rest and VTH 4 mV above VCM, each read from a switch with 10 mV of hysteresis about mid-rail that latches OUT's side. The storage phases run with steps of at most 25 ps, and the release window in a second run of the same deck without that bound, which the switch lets ngspice resolve |

The hold resistors are 100 MOhm rather than the 1 TOhm of the plan, because the pair's gate tunnelling current of a few pA would move the held point by 230 to 285 mV through 1 TOhm (Discriminator sizing, section Departures from the plan). The planted fault `tail_doubled` doubles the stage 1 tail and must fail the current row. The fault `caz_tenfold` shrinks each C_az tenfold and has two entries. The first must fail the offset row. The second runs `python3 -m genmatch.droop`, which takes the largest droop_mv of five fixed mismatch samples at ss_hot, compares it with the reference recorded in `designs/discriminator/droop_reference.yaml` (written by `python3 -m genmatch.droop --record`), and fails with `DROOP MOVED FIVEFOLD` when the figure moved fivefold either way, each figure raised to a floor of 0.1 mV first. The input filter was sized in the study Input filter and the storage capacitors in the study Storage capacitor.

### Placement by adjacency

A block request may place its cells next to each other instead. Each instance then has a `place` in place of a `slot`, and a request uses slots for every instance or places for every instance. Exactly one instance has `place: origin`, and every other one names its neighbour.

| place | cell position |
|---|---|
| `origin` | at the origin of the block |
| `{beside: NAME}` | to the right of instance `NAME`, bottom edges aligned |
| `{beside: NAME, align: middle}` or `align: top` | the same, with the middles or top edges aligned |
| `{above: NAME}` | on top of instance `NAME`, left edges aligned |
| `{above: NAME, align: middle}` or `align: right` | the same, with the middles or right edges aligned |

The cell sits at the least distance from its neighbour's outline that keeps the kit's spacing rules between the outermost shapes of the two cells, read from each built cell. For the guard rings this gives the spacings below (SG13G2 Layout Rules, sections 5.1, 5.5 and 5.10). Act.b, pSD.d, NW.d, M1.e, M2.e to M5.e, TM1.b and MIM.b are taken too, and they set the spacing only where a cell draws such a shape near its outline. The net of an NWell is the block net on the cell's Metal1 ring pin inside that NWell.

| facing rings | between the outlines | rule |
|---|---|---|
| ptap and ptap | 0.31 um | pSD.b, with pSD 0.1 um beyond each ring's Activ |
| ptap and ntap | 0.14 um | NW.f, 0.24 um from the NWell to the ptap's Activ |
| ntap and ntap, NWells on one net | 0.62 um | NW.b |
| ntap and ntap, NWells on two nets | 1.8 um | NW.b1 |

The cell then moves so that its Metal3 tracks lie on the block grid and its Metal3 pins hold whole pads, as in a slot row. Beside its neighbour it moves right by less than 0.5 um for the pins and up by less than 0.5 um for the tracks. Above its neighbour it moves up by less than 0.5 um for the tracks and sideways by less than 0.25 um for the pins. The spacing to the neighbour therefore never shrinks. Every cell stays on the 5 nm grid with its own ring. Every pair of placed cells, neighbours or not, must then lie apart by at least their spacing along one axis. Access shapes drawn outside a cell (ring stacks, TopMetal1 straps and their Metal5 landings) must keep their layer's spacing from every other cell's metal and access shapes on that layer. A strap may cross a neighbour that draws no TopMetal1.

A request placed by adjacency that is wrong stops with the field named and writes no layout.

| fault | field | message |
|---|---|---|
| neighbour not in the block | `instances.NAME.place` | `no instance OTHER` |
| cell placed beside or above itself | `instances.NAME.place` | `NAME cannot be placed beside itself` |
| neighbours in a cycle | `instances.NAME.place` | `A, B, A form a cycle, which no instance at the origin anchors` |
| second origin | `instances.NAME.place` | `OTHER is at the origin already` |
| garbled entry | `instances.NAME.place` | `must be origin, {beside: INSTANCE} or {above: INSTANCE}, with an align if needed, got ...` |
| align off the side | `instances.NAME.place` | `align beside a neighbour must be bottom, middle, top, got 'left'` |
| slot and place on one instance | `instances.NAME.place` | `give a slot or a place, not both` |
| slots and places in one request | `instances.NAME.place` | `OTHER has a slot; a block places every instance by slot or every instance by place` |
| outlines overlap | `instances.NAME.place` | `NAME overlaps OTHER` |
| cells too close | `instances.NAME.place` | `NAME comes within 0.115 um of OTHER, whose rings need 0.14 um (NW.f)` |
| access shape too close | `instances.NAME.place` (`.slot` in a slot request) | `the access to its pin TOP comes within 1.64 um of TopMetal1 of OTHER` |

`tests/test_block_placement.py` builds four small blocks from the cell requests under `tests/cases/request/` (`tests/cases/blocks/adjacent_*.yaml`), which between them face every pair of rings in the table, one with a capacitor array whose strap crosses the pair beside it. It measures each ring-to-ring gap on the GDS, and `signoff run --only drc,lvs` passes all four. The same blocks drawn with every `beside` neighbour 5 nm closer fail DRC on exactly pSD.b, NW.f, NW.b and NW.b1, where each is expected. An `above` neighbour cannot be drawn closer, because the track grid moves it back up.

### Layout picture and area

![Layout of the discriminator block](doc/discriminator_layout.png)

*The discriminator block as built at commit 0feae58, 145.6 um by 143.475 um, showing wells, diffusion, poly, Metal1 to TopMetal1, MIM and the resistor body in the kit's colours. The rows from the bottom hold the bias cell and stage 2, the reset delay's capacitor, the NMOS and PMOS switch gates and the PMOS loads, and then the filter resistor, the capacitors, stage 1 and the phase logic. The picture is generated by `doc/render_layout.py` with `python3 doc/render_layout.py build/designs/discriminator/discriminator.gds doc/discriminator_layout.png --width 600 --height 720` after `make`.*

`make area` writes `build/designs/discriminator/area.md` with `python3 -m genmatch.area build/designs/discriminator`. The command takes the block's instances from its netlist and every size from the SIZE line of the cell's LEF and of the block's LEF. A missing LEF, a LEF without a SIZE line or with a garbled one, and cells larger than the block outline stop it with the file named, and no table is written. `tests/test_area.py` runs it on small LEF files in `tests/cases/area/`, with the sum worked out by hand.

The table below is a copy of `area.md`, generated by `make area` on the build of commit 0feae58. `tests/test_area.py` fails when it differs from the table of a fresh build.

| cell | instances | width (um) | height (um) | area (um2) | share of block |
|---|---|---:|---:|---:|---:|
| disc_n1 | bias | 102.68 | 33.56 | 3445.94 | 16.5 % |
| disc_caps | caps | 37.06 | 72.06 | 2670.54 | 12.8 % |
| disc_p013_logic | plogic | 20.54 | 72.16 | 1482.17 | 7.1 % |
| disc_n013_logic | nlogic | 17.39 | 67.56 | 1174.87 | 5.6 % |
| disc_p013_gates | pgates | 66.44 | 15.66 | 1040.45 | 5.0 % |
| disc_n05 | stage1 | 20.8 | 45.56 | 947.65 | 4.5 % |
| disc_p05 | loads | 22.28 | 31.16 | 694.24 | 3.3 % |
| disc_n013_gates | ngates | 39.32 | 15.06 | 592.16 | 2.8 % |
| disc_n03 | stage2 | 16.88 | 21.56 | 363.93 | 1.7 % |
| disc_rhpf | rhpf | 6.56 | 27.56 | 180.79 | 0.9 % |
| disc_rcap | rcap | 8.56 | 8.56 | 73.27 | 0.4 % |
| sum of cells | 11 | | | 12666.02 | 60.6 % |
| outline less the cells | | | | 8223.94 | 39.4 % |
| block outline (discriminator) | | 145.6 | 143.475 | 20889.96 | 100.0 % |

Area is that of one instance, and the share counts every instance. The block outline is 5.80 times the budget of 3600 um2 (+17289.96 um2), and the cells alone are 3.52 times it (+9066.02 um2).

The plan's stretch limit for the block is 3,600 um2, so the drawn block misses it almost fivefold, and the cells alone miss it more than threefold. The capacitor cell alone holds C_az as two arrays of eight 6.5 um units with no dummies and C_HPF as one 18.5 um plate, and it needs 2,671 um2 in its ring. The bias cell is the widest and sets the block's width. The outline is the hull of the cells, because the block nets route over and between them on Metal3 to Metal5, so the share outside the cells is the 3 um gaps between cells and rows and the space that rows of unequal width and cells of unequal height leave empty.
