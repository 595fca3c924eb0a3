name: nmos_one_finger_abccba
device: sg13_lv_nmos
w: 0.15
l: 0.91
fingers: 1
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
  C: {d: S, g: VB, s: VSS}
pattern: ABCCBA
dummies: 2
guard_ring: ptap
bulk: VSS
twins:
- [GA, GB]
- [DA, DB]
currents: {DA: 3.75e-05, DB: 3.75e-05, GA: 0.0, GB: 0.0, S: 7.5e-05, VB: 0.0, VSS: 0.0}
