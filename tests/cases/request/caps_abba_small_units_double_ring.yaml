name: caps_abba_small_units_double_ring
device: cap_cmim
w: 2.03
l: 1.39
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
pattern: ABBA
dummies: 2
guard_ring: double
guard_net: VDD
bulk: VSS
currents: {BA: 7.05e-08, BB: 7.05e-08, TOP: 2.82e-07, VSS: 1.41e-07, VDD: 0.0}
