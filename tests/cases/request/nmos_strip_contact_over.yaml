# three 0.5 um fingers, one contact on each strip (0.3 mA); the middle drain strip borders two
# gates and carries 2/3 of a unit's drain current; DA over the limit
name: nmos_strip_contact
device: sg13_lv_nmos
w: 1.5
l: 0.5
fingers: 3
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
pattern: ABBA
dummies: 1
guard_ring: ptap
bulk: VSS
currents: {DA: 0.901e-3, DB: 10e-6, S: 0.91e-3, GA: 0, GB: 0, VSS: 0}
