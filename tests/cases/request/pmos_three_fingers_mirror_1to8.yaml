name: pmos_three_fingers_mirror_1to8
device: sg13_lv_pmos
w: 7.8
l: 0.13
fingers: 3
devices:
  A: {d: IREF, g: IREF, s: VDD}
  B: {d: OUTB, g: IREF, s: VDD}
ratio: {A: 1, B: 8}
dummies: 1
guard_ring: ntap
bulk: VDD
currents: {IREF: 2.74e-06, OUTB: 2.19e-05, VDD: 2.47e-05}
