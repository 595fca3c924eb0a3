name: mirror_twins_unequal_counts
device: sg13_lv_nmos
w: 2.0
l: 1.0
fingers: 2
devices:
  A: {d: IREF, g: IREF, s: VSS}
  B: {d: OUT, g: IREF, s: VSS}
ratio: {A: 1, B: 4}
dummies: 1
guard_ring: ptap
bulk: VSS
twins: [[IREF, OUT]]
currents: {IREF: 5e-6, OUT: 20e-6, VSS: 25e-6}
