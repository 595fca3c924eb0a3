name: pair_case
device: sg13_lv_nmos
w: 2.0
l: 0.5
fingers: 2
devices:
  A: {d: OUTN, g: INP, s: TAIL}
  B: {d: OUTP, g: INN, s: TAIL}
pattern: ABBA
dummies: 1
spacing: 0.5
guard_ring: ptap
bulk: VSS
twins: [[INP, INN], [OUTN, OUTP]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6}
