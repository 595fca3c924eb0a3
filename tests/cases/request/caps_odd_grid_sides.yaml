# written for the off-grid repair: MIM sides that are odd multiples of 5 nm put the MIM's centre half a grid step off
name: caps_odd_grid_sides
device: cap_cmim
w: 2.405
l: 3.145
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
ratio: {A: 1, B: 2}
dummies: 1
guard_ring: ptap
bulk: VSS
currents: {BA: 1.0e-07, BB: 2.0e-07, TOP: 6.0e-07, VSS: 3.0e-07}
