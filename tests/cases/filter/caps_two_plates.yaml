name: caps_two_plates
device: cap_cmim
guard_ring: ptap
bulk: VSS
groups:
  filter:
    matched: false
    w: 10.0
    l: 12.0
    devices: {A: {p: FILT, n: IN}}
    pattern: AA
  hold:
    matched: false
    w: 6.0
    l: 6.0
    devices: {F: {p: HOLDDELAY, n: VSS}}
    pattern: F
currents: {FILT: 20e-6, IN: 20e-6, HOLDDELAY: 10e-6, VSS: 10e-6}
