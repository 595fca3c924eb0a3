# the catalog's pair_n_abba with its drains routed lean, as the stage 1 outputs are
name: pair_n_abba_lean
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
twins: [[INP, INN], [OUTN, OUTP, lean]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6, INP: 0, INN: 0, VSS: 0}
