name: caps_without_ring
device: cap_cmim
w: 4.0
l: 4.0
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
ratio: {A: 1, B: 2}
dummies: 1
guard_ring: none
currents: {TOP: 1e-6, BA: 0.2e-6, BB: 0.4e-6}
