name: rows_nmos_013_narrow_and_wide_fingers
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 0.6
    l: 0.13
    fingers: 2
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    rows: [ABBA, BAAB]
    dummies: 2
  mirror:
    matched: true
    w: 4.6
    l: 0.13
    fingers: 2
    devices:
      C: {d: BIAS, g: BIAS, s: VSS}
      E: {d: MOUT, g: BIAS, s: VSS}
    ratio: {C: 1, E: 2}
    dummies: 2
  switch:
    matched: false
    w: 0.3
    l: 0.13
    fingers: 2
    devices:
      F: {d: YF, g: XF, s: VSS}
    pattern: FF
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 3.16e-05, OUTP: 3.16e-05, INP: 0.0, INN: 0.0, TAIL: 6.32e-05, BIAS: 3.88e-05,
  MOUT: 7.76e-05, YF: 8.66e-05, XF: 0.0, VSS: 0.000116}
