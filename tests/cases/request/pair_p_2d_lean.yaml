# the catalog's pair_p_2d with its drains routed lean, in two rows
name: pair_p_2d_lean
device: sg13_lv_pmos
w: 6.0
l: 0.5
fingers: 2
devices:
  A: {d: OUTN, g: INP, s: TAIL}
  B: {d: OUTP, g: INN, s: TAIL}
rows: [ABBA, BAAB]
dummies: 1
guard_ring: ntap
bulk: VDD
twins: [[INP, INN], [OUTN, OUTP, lean]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6, INP: 0, INN: 0, VDD: 0}
