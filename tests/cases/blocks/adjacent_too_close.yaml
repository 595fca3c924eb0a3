# refused: the PMOS mirror sits on top of the first pair, 0.115 um from the second pair, whose ptap ring
# needs 0.14 um from its NWell (NW.f)
name: adjacent_too_close
ports: [INP, INN, OUTN, OUTP, TAIL, TAIL2, VDD, VSS]
labels: [MIDN, MIDP]
cells: ../request
instances:
  pair: {cell: nmos_gate_020, place: origin}
  pair2: {cell: nmos_one_finger_abba, place: {beside: pair}}
  source: {cell: pmos_odd_mirror, place: {above: pair}}
nets:
  INP: {pins: [pair.GA]}
  INN: {pins: [pair.GB]}
  MIDN: {pins: [pair.DA, pair2.GA], current: 30e-6}
  MIDP: {pins: [pair.DB, pair2.GB], current: 30e-6}
  OUTN: {pins: [pair2.DA, source.IREF], current: 30e-6}
  OUTP: {pins: [pair2.DB, source.OUTB], current: 30e-6}
  TAIL: {pins: [pair.S], current: 60e-6}
  TAIL2: {pins: [pair2.S], current: 60e-6}
  VDD: {pins: [source.VDD]}
  VSS: {pins: [pair.VSS, pair2.VSS]}
