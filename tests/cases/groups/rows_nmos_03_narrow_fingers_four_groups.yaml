name: rows_nmos_03_narrow_fingers_four_groups
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 0.4
    l: 0.3
    fingers: 2
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    pattern: ABBA
    dummies: 1
  mirror:
    matched: true
    w: 0.6
    l: 0.3
    fingers: 2
    devices:
      C: {d: BIAS, g: BIAS, s: VSS}
      E: {d: MOUT, g: BIAS, s: VSS}
    ratio: {C: 1, E: 2}
    dummies: 2
  switch:
    matched: false
    w: 0.3
    l: 0.3
    fingers: 1
    devices:
      F: {d: YF, g: XF, s: VSS}
    pattern: FF
  inverter_half:
    matched: false
    w: 0.4
    l: 0.3
    fingers: 2
    devices:
      G: {d: YG, g: XG, s: VSS}
    pattern: GG
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 5.81e-05, OUTP: 5.81e-05, INP: 0.0, INN: 0.0, TAIL: 0.000116, BIAS: 2.83e-05,
  MOUT: 5.66e-05, YF: 7.44e-05, XF: 0.0, YG: 6.15e-05, XG: 0.0, VSS: 8.49e-05}
