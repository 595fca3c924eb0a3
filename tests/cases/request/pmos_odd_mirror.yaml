name: pmos_odd_mirror
device: sg13_lv_pmos
w: 1.35
l: 0.135
fingers: 3
devices:
  A: {d: IREF, g: IREF, s: VDD}
  B: {d: OUTB, g: IREF, s: VDD}
ratio: {A: 1, B: 2}
dummies: 1
guard_ring: ntap
bulk: VDD
currents: {IREF: 10e-6, OUTB: 20e-6, VDD: 30e-6}
