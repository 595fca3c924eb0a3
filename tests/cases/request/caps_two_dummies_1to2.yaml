name: caps_two_dummies_1to2
device: cap_cmim
w: 5.39
l: 5.39
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
ratio: {A: 1, B: 2}
dummies: 2
guard_ring: double
guard_net: VDD
bulk: VSS
currents: {BA: 3.63e-07, BB: 7.26e-07, TOP: 2.18e-06, VSS: 1.09e-06, VDD: 0.0}
