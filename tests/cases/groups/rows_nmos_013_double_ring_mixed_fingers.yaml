name: rows_nmos_013_double_ring_mixed_fingers
device: sg13_lv_nmos
guard_ring: double
bulk: VSS
guard_net: VDD
groups:
  pair:
    matched: true
    w: 11.16
    l: 0.13
    fingers: 4
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    rows: [ABBA, BAAB]
    dummies: 1
  mirror:
    matched: true
    w: 0.3
    l: 0.13
    fingers: 2
    devices:
      C: {d: BIAS, g: BIAS, s: VSS}
      E: {d: MOUT, g: BIAS, s: VSS}
    ratio: {C: 1, E: 8}
    dummies: 1
  switch:
    matched: false
    w: 1.56
    l: 0.13
    fingers: 2
    devices:
      F: {d: YF, g: XF, s: VSS}
    pattern: FF
  inverter_half:
    matched: false
    w: 0.3
    l: 0.13
    fingers: 1
    devices:
      G: {d: YG, g: XG, s: ZG}
    pattern: G
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 0.000144, OUTP: 0.000144, INP: 0.0, INN: 0.0, TAIL: 0.000288, BIAS: 7.1e-06,
  MOUT: 5.68e-05, YF: 4.8e-05, XF: 0.0, YG: 7.59e-05, XG: 0.0, ZG: 7.59e-05, VSS: 6.39e-05,
  VDD: 0.0}
