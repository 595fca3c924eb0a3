name: pmos_short_gate_mirror_1to2
device: sg13_lv_pmos
w: 4.12
l: 0.13
fingers: 2
devices:
  A: {d: IREF, g: IREF, s: VDD}
  B: {d: OUTB, g: IREF, s: VDD}
ratio: {A: 1, B: 2}
dummies: 2
guard_ring: ntap
bulk: VDD
currents: {IREF: 3.61e-05, OUTB: 7.22e-05, VDD: 0.000108}
