name: caps_two_rows
device: cap_cmim
w: 3.0
l: 3.0
devices:
  A: {p: TOP, n: BA}
  B: {p: TOP, n: BB}
rows: [ABBA, BAAB]
dummies: 1
guard_ring: ptap
bulk: VSS
twins: [[BA, BB]]
currents: {TOP: 1e-6, BA: 0.4e-6, BB: 0.4e-6, VSS: 0.2e-6}
