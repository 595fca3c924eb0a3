# drain strips of 1 um fingers, limited by their 0.16 um Metal1 (0.36 mA); DA under the limit
name: nmos_strip_metal
device: sg13_lv_nmos
w: 2.0
l: 0.5
fingers: 2
devices:
  A: {d: DA, g: GA, s: S}
  B: {d: DB, g: GB, s: S}
pattern: ABBA
dummies: 1
guard_ring: ptap
bulk: VSS
currents: {DA: 0.719e-3, DB: 10e-6, S: 0.73e-3, GA: 0, GB: 0, VSS: 0}
