name: rhpf_wrong_net
device: rppd
guard_ring: ptap
bulk: VSS
groups:
  filter:
    matched: false
    w: 2.0
    l: 20.0
    devices: {R: {p: FILT, n: VREF}}
    pattern: R
currents: {FILT: 20e-6, VREF: 20e-6, VSS: 0}
