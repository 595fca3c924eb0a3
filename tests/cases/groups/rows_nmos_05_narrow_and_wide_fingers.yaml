name: rows_nmos_05_narrow_and_wide_fingers
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 0.6
    l: 0.5
    fingers: 3
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    pattern: ABBA
    dummies: 1
  mirror:
    matched: true
    w: 0.6
    l: 0.5
    fingers: 4
    devices:
      C: {d: BIAS, g: BIAS, s: VSS}
      E: {d: MOUT, g: BIAS, s: VSS}
    ratio: {C: 1, E: 2}
    dummies: 2
  switch:
    matched: false
    w: 5.66
    l: 0.5
    fingers: 2
    devices:
      F: {d: YF, g: XF, s: ZF}
    pattern: FF
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 2.76e-05, OUTP: 2.76e-05, INP: 0.0, INN: 0.0, TAIL: 5.52e-05, BIAS: 3.85e-05,
  MOUT: 7.7e-05, YF: 9.94e-06, XF: 0.0, ZF: 9.94e-06, VSS: 0.000116}
