# a pair on a resistor load, for the block's current-density check
name: load
ports: [INP, INN, OUTN, OUTP, VDD, VSS]
labels: [TAIL]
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
