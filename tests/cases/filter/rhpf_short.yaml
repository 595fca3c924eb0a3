name: rhpf_short
device: rppd
guard_ring: ptap
bulk: VSS
groups:
  filter:
    matched: false
    w: 10.0
    l: 0.5
    devices: {R: {p: FILT, n: VCM}}
    pattern: R
currents: {FILT: 20e-6, VCM: 20e-6, VSS: 0}
