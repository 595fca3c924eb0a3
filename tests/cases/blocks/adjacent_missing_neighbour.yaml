# refused: the PMOS mirror names a neighbour that is not an instance of the block
name: adjacent_missing_neighbour
ports: [INP, INN, OUTN, OUTP, TAIL, TAIL2, VDD, VSS]
labels: [MIDN, MIDP]
cells: ../request
instances:
  pair: {cell: nmos_gate_020, place: origin}
  pair2: {cell: nmos_one_finger_abba, place: {beside: pair}}
  load: {cell: pmos_short_gate_mirror_1to2, place: {above: pair3}}
nets:
  INP: {pins: [pair.GA]}
  INN: {pins: [pair.GB]}
  MIDN: {pins: [pair.DA, pair2.GA], current: 30e-6}
  MIDP: {pins: [pair.DB, pair2.GB], current: 30e-6}
  OUTN: {pins: [pair2.DA, load.IREF], current: 30e-6}
  OUTP: {pins: [pair2.DB, load.OUTB], current: 30e-6}
  TAIL: {pins: [pair.S], current: 60e-6}
  TAIL2: {pins: [pair2.S], current: 60e-6}
  VDD: {pins: [load.VDD]}
  VSS: {pins: [pair.VSS, pair2.VSS]}
