# the pair and mirror block with a wiring budget on its outputs
name: amp
ports: [INP, INN, OUTN, OUTP, IREF, VDD, VSS]
labels: [TAIL]
cells: ../../../cells
instances:
  pair: {cell: pair_n_abba, slot: [0, 0]}
  bias: {cell: mirror_n_1to4, slot: [1, 0]}
nets:
  INP: {pins: [pair.INP]}
  INN: {pins: [pair.INN]}
  OUTN: {pins: [pair.OUTN], current: 30e-6, budget: 4}
  OUTP: {pins: [pair.OUTP], current: 30e-6, budget: 4}
  TAIL: {pins: [pair.TAIL, bias.OUT], current: 20e-6}
  IREF: {pins: [bias.IREF], current: 5e-6}
  VDD: {pins: [bias.VDD]}
  VSS: {pins: [pair.VSS, bias.VSS], current: 25e-6}
twins: [[INP, INN], [OUTN, OUTP]]
