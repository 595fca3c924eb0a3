name: nmos_gate_0335_abbaabba
device: sg13_lv_nmos
w: 4.98
l: 0.335
fingers: 2
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
pattern: ABBAABBA
dummies: 2
guard_ring: double
guard_net: VDD
bulk: VSS
twins:
- [GA, GB]
- [DA, DB]
currents: {DA: 1.79e-05, DB: 1.79e-05, GA: 0.0, GB: 0.0, S: 3.58e-05, VSS: 0.0, VDD: 0.0}
