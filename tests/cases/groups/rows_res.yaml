# resistor row cell: one unmatched Rppd of about 1.3 kOhm
name: rows_res
device: rppd
guard_ring: ptap
bulk: VSS
groups:
  filter:
    matched: false
    w: 1.0
    l: 10.0
    devices: {R: {p: FILT, n: VCM}}
    pattern: R
currents: {FILT: 10e-6, VCM: 10e-6, VSS: 0}
