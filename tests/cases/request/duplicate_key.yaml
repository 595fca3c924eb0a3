name: pair_case
device: sg13_lv_nmos
w: 2.0
l: 0.5
w: 4.0
fingers: 2
devices:
  A: {d: OUTN, g: INP, s: TAIL}
  B: {d: OUTP, g: INN, s: TAIL}
pattern: ABBA
guard_ring: ptap
bulk: VSS
