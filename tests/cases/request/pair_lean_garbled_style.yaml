# a twin pair whose style is misspelt
name: pair_lean_garbled_style
device: sg13_lv_nmos
w: 12.0
l: 0.5
fingers: 4
devices:
  A: {d: OUTN, g: INP, s: TAIL}
  B: {d: OUTP, g: INN, s: TAIL}
pattern: ABBA
dummies: 1
guard_ring: ptap
bulk: VSS
twins: [[INP, INN], [OUTN, OUTP, leen]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6, INP: 0, INN: 0, VSS: 0}
