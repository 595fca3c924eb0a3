# the block load with OUTN as an inner net that no label names and TAIL inside the pair cell, for the
# block's current-density check
name: load_inner
ports: [INP, INN, OUTP, VDD, VSS]
labels: []
cells: ../../../cells
instances:
  pair: {cell: pair_n_abba, slot: [0, 0]}
  loads: {cell: res_pair, slot: [1, 0]}
nets:
  INP: {pins: [pair.INP]}
  INN: {pins: [pair.INN]}
  OUTN: {pins: [pair.OUTN, loads.RA], current: 30e-6}
  OUTP: {pins: [pair.OUTP, loads.RB], current: 30e-6}
  TAIL: {pins: [pair.TAIL], current: 60e-6}
  VDD: {pins: [loads.RC], current: 60e-6}
  VSS: {pins: [pair.VSS, loads.VSS], current: 10e-6}
twins: [[OUTN, OUTP]]
