name: nmos_short_gate_high_tail
device: sg13_lv_nmos
w: 10.64
l: 0.15
fingers: 4
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
pattern: ABBA
dummies: 2
guard_ring: ptap
bulk: VSS
twins:
- [GA, GB]
- [DA, DB]
currents: {DA: 0.00019, DB: 0.00019, GA: 0.0, GB: 0.0, S: 0.00038, VSS: 0.0}
