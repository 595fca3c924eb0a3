# The discriminator's NMOS of 1 um with its 1:16:8 bias mirror folded into five rows of five with its own units: A at the centre, S around it and T outside
name: rows_disc_n1_bias_five_rows
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  bias:
    matched: true
    w: 4.0
    l: 1.0
    fingers: 2
    devices:
      A: {d: IBIAS, g: IBIAS, s: VSS}
      T: {d: TAIL1, g: IBIAS, s: VSS}
      S: {d: TAIL2, g: IBIAS, s: VSS}
    ratio: {A: 1, T: 16, S: 8}
    ratio_rows: 5
    dummies: 1
  cmfb_tails:
    matched: true
    w: 4.0
    l: 1.0
    devices: {P: {d: CMTAILP, g: IBIAS, s: VSS}, N: {d: CMTAILN, g: IBIAS, s: VSS}}
    pattern: PNNP
    dummies: 1
  sinks:
    matched: false
    w: 4.0
    l: 1.0
    fingers: 2
    devices: {I: {d: INDELAYSINK, g: IBIAS, s: VSS}, H: {d: HOLDDELAYSINK, g: IBIAS, s: VSS}}
    pattern: IIIH
currents: {IBIAS: 5e-6, TAIL1: 80e-6, TAIL2: 40e-6, CMTAILP: 12e-6, CMTAILN: 12e-6, INDELAYSINK: 20e-6,
           HOLDDELAYSINK: 10e-6, VSS: 180e-6}
