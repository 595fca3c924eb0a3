# PMOS row cell: current-source loads in two rows under common-mode feedback, and one single device
name: rows_pmos
device: sg13_lv_pmos
guard_ring: ntap
bulk: VDD
groups:
  loads:
    matched: true
    w: 4.0
    l: 1.0
    fingers: 2
    devices: {A: {d: OUTN, g: CMFB, s: VDD}, B: {d: OUTP, g: CMFB, s: VDD}}
    rows: [ABBA, BAAB]
    dummies: 1
  single:
    matched: false
    w: 2.0
    l: 1.0
    fingers: 2
    devices: {P: {d: Y, g: X, s: VDD}}
    pattern: P
twins: [[OUTN, OUTP]]
currents: {OUTN: 30e-6, OUTP: 30e-6, CMFB: 0, X: 0, Y: 20e-6, VDD: 80e-6}
