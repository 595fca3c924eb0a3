name: caps_1to2to4_small_units
device: cap_cmim
w: 1.75
l: 2.56
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
  C: {p: TOP, n: BC}
ratio: {A: 1, B: 2, C: 4}
dummies: 1
guard_ring: ptap
bulk: VSS
currents: {BA: 5.6e-08, BB: 1.12e-07, BC: 2.24e-07, TOP: 7.84e-07, VSS: 3.92e-07}
