name: rows_caps_single_row_twins
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  storage:
    matched: true
    w: 6.91
    l: 6.91
    devices:
      A: {p: TOP, n: GP}
      B: {p: TOP, n: GN}
    rows: [ABBA]
    dummies: 2
  single:
    matched: false
    w: 3.48
    l: 11.95
    devices:
      C: {p: IN, n: FILT}
    pattern: C
twins:
- [GP, GN]
currents: {TOP: 2.0e-06, GP: 1.0e-06, GN: 1.0e-06, IN: 1.0e-06, FILT: 1.0e-06, VSS: 1.0e-06}
