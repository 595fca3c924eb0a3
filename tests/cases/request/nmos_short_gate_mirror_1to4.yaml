name: nmos_short_gate_mirror_1to4
device: sg13_lv_nmos
w: 3.24
l: 0.15
fingers: 4
devices:
  A: {d: IREF, g: IREF, s: VSS}
  B: {d: OUTB, g: IREF, s: VSS}
ratio: {A: 1, B: 4}
dummies: 2
guard_ring: ptap
bulk: VSS
currents: {IREF: 4.0e-05, OUTB: 0.00016, VSS: 0.0002}
