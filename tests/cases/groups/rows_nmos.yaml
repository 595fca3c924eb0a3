# NMOS row cell: a matched pair, its tail, two feedback switches and an inverter's lower half
name: rows_nmos
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  pair:
    matched: true
    w: 12.0
    l: 0.5
    fingers: 4
    devices: {A: {d: OUTN, g: INP, s: TAIL}, B: {d: OUTP, g: INN, s: TAIL}}
    pattern: ABBA
    dummies: 1
  tail:
    matched: false
    w: 8.0
    l: 0.5
    fingers: 4
    devices: {T: {d: TAIL, g: NB, s: VSS}}
    pattern: TT
  switches:
    matched: false
    w: 2.0
    l: 0.5
    fingers: 2
    devices: {S: {d: OUTN, g: AZ, s: INP}, R: {d: OUTP, g: AZ, s: INN}}
    pattern: SR
  inverter:
    matched: false
    w: 1.0
    l: 0.5
    devices: {N: {d: Y, g: X, s: VSS}}
    pattern: N
twins: [[INP, INN], [OUTN, OUTP]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6, INP: 0, INN: 0, NB: 0, AZ: 0, X: 0, Y: 20e-6, VSS: 80e-6}
