# an NMOS pair with a legal 1:4 NMOS mirror of one-finger units beside it, whose Metal3 pins lie on two grids
name: adjacent_odd_mirror
ports: [INP, INN, OUTN, OUTP, TAIL, IREF, OUT, VDD, VSS]
cells: ../request
instances:
  pair: {cell: nmos_gate_020, place: origin}
  mirror: {cell: nmos_odd_1to4, place: {beside: pair}}
nets:
  INP: {pins: [pair.GA]}
  INN: {pins: [pair.GB]}
  OUTN: {pins: [pair.DA], current: 30e-6}
  OUTP: {pins: [pair.DB], current: 30e-6}
  TAIL: {pins: [pair.S], current: 60e-6}
  IREF: {pins: [mirror.IREF], current: 10e-6}
  OUT: {pins: [mirror.OUTB], current: 40e-6}
  VDD: {pins: [mirror.VDD]}
  VSS: {pins: [pair.VSS, mirror.VSS]}
