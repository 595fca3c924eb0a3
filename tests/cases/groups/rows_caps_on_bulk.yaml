# capacitor row cell whose single plate has its bottom plate on the bulk net, the nets a dummy would have
name: rows_caps_on_bulk
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  coupling:
    matched: false
    w: 6.0
    l: 6.0
    devices: {C: {p: IN, n: FILT}}
    pattern: C
  load:
    matched: false
    w: 5.0
    l: 5.0
    devices: {L: {p: DELAY, n: VSS}}
    pattern: L
currents: {IN: 1e-6, FILT: 1e-6, DELAY: 1e-6, VSS: 1e-6}
