name: rows_nmos_03_narrow_and_wide_fingers
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 0.6
    l: 0.3
    fingers: 2
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    pattern: ABBA
    dummies: 1
  mirror:
    matched: true
    w: 0.4
    l: 0.3
    fingers: 2
    devices:
      C: {d: BIAS, g: BIAS, s: VSS}
      E: {d: MOUT, g: BIAS, s: VSS}
    ratio: {C: 1, E: 8}
    dummies: 1
  switch:
    matched: false
    w: 0.3
    l: 0.3
    fingers: 1
    devices:
      F: {d: YF, g: XF, s: ZF}
    pattern: F
  inverter_half:
    matched: false
    w: 0.8
    l: 0.3
    fingers: 4
    devices:
      G: {d: YG, g: XG, s: VSS}
    pattern: GG
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 0.000108, OUTP: 0.000108, INP: 0.0, INN: 0.0, TAIL: 0.000216, BIAS: 5.25e-06,
  MOUT: 4.2e-05, YF: 6.88e-05, XF: 0.0, ZF: 6.88e-05, YG: 2.88e-05, XG: 0.0, VSS: 4.72e-05}
