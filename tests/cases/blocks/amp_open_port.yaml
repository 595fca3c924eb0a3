# OUTP of the pair is on no net
name: amp
ports: [INP, INN, OUTN, IREF, VDD, VSS]
cells: ../../../cells
instances:
  pair: {cell: pair_n_abba, slot: [0, 0]}
  bias: {cell: mirror_n_1to4, slot: [1, 0]}
nets:
  INP: {pins: [pair.INP]}
  INN: {pins: [pair.INN]}
  OUTN: {pins: [pair.OUTN]}
  TAIL: {pins: [pair.TAIL, bias.OUT]}
  IREF: {pins: [bias.IREF]}
  VDD: {pins: [bias.VDD]}
  VSS: {pins: [pair.VSS, bias.VSS]}
