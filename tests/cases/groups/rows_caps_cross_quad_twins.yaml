name: rows_caps_cross_quad_twins
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  storage:
    matched: true
    w: 4.36
    l: 4.36
    devices:
      A: {p: TOP, n: GP}
      B: {p: TOP, n: GN}
    rows: [AB, BA]
    dummies: 2
  single:
    matched: false
    w: 1.53
    l: 10.47
    devices:
      C: {p: IN, n: FILT}
    pattern: C
twins:
- [GP, GN]
currents: {TOP: 2.0e-06, GP: 1.0e-06, GN: 1.0e-06, IN: 1.0e-06, FILT: 1.0e-06, VSS: 1.0e-06}
