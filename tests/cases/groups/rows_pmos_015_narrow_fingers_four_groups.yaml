name: rows_pmos_015_narrow_fingers_four_groups
device: sg13_lv_pmos
guard_ring: ntap
bulk: VDD
groups:
  pair:
    matched: true
    w: 0.8
    l: 0.15
    fingers: 4
    devices:
      A: {d: OUTN, g: INP, s: TAIL}
      B: {d: OUTP, g: INN, s: TAIL}
    rows: [ABBA, BAAB]
    dummies: 2
  mirror:
    matched: true
    w: 0.6
    l: 0.15
    fingers: 2
    devices:
      C: {d: BIAS, g: BIAS, s: VDD}
      E: {d: MOUT, g: BIAS, s: VDD}
    ratio: {C: 1, E: 8}
    dummies: 1
  switch:
    matched: false
    w: 0.15
    l: 0.15
    fingers: 1
    devices:
      F: {d: YF, g: XF, s: ZF}
    pattern: FF
  inverter_half:
    matched: false
    w: 0.4
    l: 0.15
    fingers: 2
    devices:
      G: {d: YG, g: XG, s: ZG}
    pattern: GG
twins:
- [INP, INN]
- [OUTN, OUTP]
currents: {OUTN: 0.000117, OUTP: 0.000117, INP: 0.0, INN: 0.0, TAIL: 0.000234, BIAS: 6.9e-06,
  MOUT: 5.52e-05, YF: 8.99e-05, XF: 0.0, ZF: 8.99e-05, YG: 3.17e-05, XG: 0.0, ZG: 3.17e-05,
  VDD: 6.21e-05}
