# NMOS row cell with two matched groups, each held to its own centre: a pair, and a 1:2 mirror with its bias diode
name: rows_two_matched
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 4.0
    l: 0.5
    fingers: 2
    devices: {A: {d: OUTN, g: INP, s: TAIL}, B: {d: OUTP, g: INN, s: TAIL}}
    rows: [ABBA, BAAB]
    dummies: 1
  mirror:
    matched: true
    w: 2.0
    l: 0.5
    fingers: 2
    devices: {M: {d: NB, g: NB, s: VSS}, N: {d: TAIL, g: NB, s: VSS}}
    ratio: {M: 1, N: 2}
    dummies: 2
  diode:
    matched: false
    w: 1.0
    l: 0.5
    devices: {E: {d: IBIAS, g: IBIAS, s: VSS}}
    pattern: E
twins: [[INP, INN], [OUTN, OUTP]]
currents: {TAIL: 40e-6, OUTN: 20e-6, OUTP: 20e-6, INP: 0, INN: 0, NB: 20e-6, IBIAS: 5e-6, VSS: 65e-6}
