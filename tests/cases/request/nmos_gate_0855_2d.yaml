name: nmos_gate_0855_2d
device: sg13_lv_nmos
w: 1.2
l: 0.855
fingers: 4
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
rows: [ABBA, BAAB]
dummies: 2
guard_ring: ptap
bulk: VSS
twins:
- [GA, GB]
- [DA, DB]
currents: {DA: 0.000119, DB: 0.000119, GA: 0.0, GB: 0.0, S: 0.000238, VSS: 0.0}
