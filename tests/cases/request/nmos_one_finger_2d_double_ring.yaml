name: nmos_one_finger_2d_double_ring
device: sg13_lv_nmos
w: 0.2
l: 0.15
fingers: 1
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
rows: [AB, BA]
dummies: 2
guard_ring: double
guard_net: VDD
bulk: VSS
twins:
- [GA, GB]
- [DA, DB]
currents: {DA: 0.000131, DB: 0.000131, GA: 0.0, GB: 0.0, S: 0.000262, VSS: 0.0, VDD: 0.0}
