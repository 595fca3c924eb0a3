name: nmos_three_05
device: sg13_lv_nmos
w: 3.0
l: 0.5
fingers: 3
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
pattern: ABBA
dummies: 1
guard_ring: ptap
bulk: VSS
twins: [[GA, GB], [DA, DB]]
currents: {DA: 30e-6, DB: 30e-6, GA: 0, GB: 0, S: 60e-6, VSS: 0}
