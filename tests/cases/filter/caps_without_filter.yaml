name: caps_without_filter
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  input:
    matched: false
    w: 18.5
    l: 18.5
    devices: {A: {p: FILT, n: IN}}
    pattern: A
currents: {FILT: 20e-6, IN: 20e-6, VSS: 0}
