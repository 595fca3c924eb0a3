# refused: a matched group with no common centroid
name: rows_no_centroid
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
    pattern: AABB
    dummies: 1
  tail:
    matched: false
    w: 4.0
    l: 0.5
    fingers: 2
    devices: {T: {d: TAIL, g: NB, s: VSS}}
    pattern: TT
twins: [[INP, INN], [OUTN, OUTP]]
currents: {TAIL: 60e-6, OUTN: 30e-6, OUTP: 30e-6, INP: 0, INN: 0, VSS: 60e-6}
