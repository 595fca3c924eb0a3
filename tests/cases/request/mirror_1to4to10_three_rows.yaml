# 1:4:10 NMOS mirror folded into three rows of five: the reference at the centre, the 1:4 output around it and the 1:10 output outside
name: mirror_1to4to10_three_rows
device: sg13_lv_nmos
w: 2.0
l: 1.0
fingers: 2
devices:
  A: {d: IREF, g: IREF, s: VSS}
  B: {d: OUT4, g: IREF, s: VSS}
  C: {d: OUT10, g: IREF, s: VSS}
ratio: {A: 1, B: 4, C: 10}
ratio_rows: 3
dummies: 1
guard_ring: ptap
bulk: VSS
currents: {IREF: 10e-6, OUT4: 40e-6, OUT10: 100e-6, VSS: 150e-6}
