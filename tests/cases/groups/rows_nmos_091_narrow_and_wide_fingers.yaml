name: rows_nmos_091_narrow_and_wide_fingers
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 0.3
    l: 0.91
    fingers: 2
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    rows: [ABBA, BAAB]
    dummies: 1
  mirror:
    matched: true
    w: 1.99
    l: 0.91
    fingers: 1
    devices:
      C: {d: BIAS, g: BIAS, s: VSS}
      E: {d: MOUT, g: BIAS, s: VSS}
    ratio: {C: 1, E: 8}
    dummies: 1
  switch:
    matched: false
    w: 0.6
    l: 0.91
    fingers: 3
    devices:
      F: {d: YF, g: XF, s: ZF}
    pattern: F
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 6.83e-05, OUTP: 6.83e-05, INP: 0.0, INN: 0.0, TAIL: 0.000137, BIAS: 2.55e-05,
  MOUT: 0.000204, YF: 9.3e-05, XF: 0.0, ZF: 9.3e-05, VSS: 0.000229}
