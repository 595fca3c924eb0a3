# an NMOS pair, a PMOS mirror in its NWell beside it and a second PMOS mirror beside that,
# the two NWells on VDD
name: adjacent_wells
ports: [INP, INN, OUTN, OUTP, TAIL, IREF, OUT, VDD, VSS]
cells: ../request
instances:
  pair: {cell: nmos_gate_020, place: origin}
  load: {cell: pmos_short_gate_mirror_1to2, place: {beside: pair}}
  source: {cell: pmos_odd_mirror, place: {beside: load}}
nets:
  INP: {pins: [pair.GA]}
  INN: {pins: [pair.GB]}
  OUTN: {pins: [pair.DA, load.IREF], current: 30e-6}
  OUTP: {pins: [pair.DB, load.OUTB], current: 30e-6}
  TAIL: {pins: [pair.S], current: 60e-6}
  IREF: {pins: [source.IREF], current: 10e-6}
  OUT: {pins: [source.OUTB], current: 10e-6}
  VDD: {pins: [load.VDD, source.VDD], current: 80e-6}
  VSS: {pins: [pair.VSS]}
