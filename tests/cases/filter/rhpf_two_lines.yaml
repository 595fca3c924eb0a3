name: rhpf_two_lines
device: rppd
guard_ring: ptap
bulk: VSS
groups:
  filter:
    matched: false
    w: 1.0
    l: 30.0
    devices: {R: {p: VCM, n: FILT}}
    pattern: RR
currents: {FILT: 20e-6, VCM: 20e-6, VSS: 0}
