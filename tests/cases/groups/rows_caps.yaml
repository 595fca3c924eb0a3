# capacitor row cell: a twin pair of 4 x 4 um units, four a side interleaved in a dummy ring, and a single plate
name: rows_caps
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
    devices: {C: {p: IN, n: FILT}}
    pattern: C
twins: [[GP, GN]]
currents: {TOP: 2e-6, GP: 1e-6, GN: 1e-6, IN: 1e-6, FILT: 1e-6, VSS: 1e-6}
