name: mirror_1to8_450ua
device: sg13_lv_nmos
w: 2.0
l: 1.0
fingers: 2
devices:
  A: {d: IREF, g: IREF, s: VSS}
  B: {d: OUT, g: IREF, s: VSS}
ratio: {A: 1, B: 8}
dummies: 1
guard_ring: ptap
bulk: VSS
currents: {IREF: 50e-6, OUT: 400e-6, VSS: 450e-6}
