name: caps_reversed
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  filter:
    matched: false
    w: 18.5
    l: 18.5
    devices: {A: {p: IN, n: FILT}}
    pattern: A
currents: {FILT: 20e-6, IN: 20e-6, VSS: 0}
