# refused: two capacitor groups on one top plate, which only TopMetal1 would join
name: rows_caps_shared_plate
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  storage:
    matched: true
    w: 4.0
    l: 4.0
    devices: {A: {p: TOP, n: GP}, B: {p: TOP, n: GN}}
    rows: [ABBA, BAAB]
    dummies: 1
  coupling:
    matched: false
    w: 6.0
    l: 6.0
    devices: {C: {p: TOP, n: FILT}}
    pattern: C
twins: [[GP, GN]]
currents: {TOP: 2e-6, GP: 1e-6, GN: 1e-6, FILT: 1e-6, VSS: 1e-6}
