name: nmos_narrow_abba
device: sg13_lv_nmos
w: 0.15
l: 0.13
fingers: 1
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
pattern: ABBA
dummies: 1
guard_ring: ptap
bulk: VSS
twins: [[GA, GB], [DA, DB]]
currents: {DA: 10e-6, DB: 10e-6, GA: 0, GB: 0, S: 20e-6, VSS: 0}
