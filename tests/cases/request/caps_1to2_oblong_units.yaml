name: caps_1to2_oblong_units
device: cap_cmim
w: 5.91
l: 2.12
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
ratio: {A: 1, B: 2}
dummies: 2
guard_ring: ptap
bulk: VSS
currents: {BA: 1.57e-07, BB: 3.13e-07, TOP: 9.4e-07, VSS: 4.7e-07}
