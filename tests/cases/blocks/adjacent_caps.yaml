# a capacitor array beside an NMOS pair, its TopMetal1 strap crossing over the pair to a landing there
name: adjacent_caps
ports: [INP, INN, OUTN, OUTP, TAIL, BA, BB, VSS]
cells: ../request
instances:
  pair: {cell: nmos_gate_020, place: origin}
  caps: {cell: caps_two_rows, place: {beside: pair}}
nets:
  INP: {pins: [pair.GA, caps.TOP]}
  INN: {pins: [pair.GB]}
  OUTN: {pins: [pair.DA], current: 30e-6}
  OUTP: {pins: [pair.DB], current: 30e-6}
  TAIL: {pins: [pair.S], current: 60e-6}
  BA: {pins: [caps.BA]}
  BB: {pins: [caps.BB]}
  VSS: {pins: [pair.VSS, caps.VSS]}
