name: caps_two_dummies_1to2to4
device: cap_cmim
w: 6.42
l: 6.42
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
  C: {p: TOP, n: BC}
ratio: {A: 1, B: 2, C: 4}
dummies: 2
guard_ring: ntap
bulk: VSS
currents: {BA: 5.15e-07, BB: 1.03e-06, BC: 2.06e-06, TOP: 7.21e-06, VSS: 3.61e-06}
