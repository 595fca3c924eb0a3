# The discriminator's NMOS of 1 um with its bias mirror folded into two rows: every unit halved to 2/1 um in one finger and every count doubled, so A, T and S keep 4, 64 and 32 um of width and their nets and currents
name: rows_disc_n1_bias_two_rows
device: sg13_lv_nmos
guard_ring: ptap
bulk: VSS
groups:
  bias:
    matched: true
    w: 2.0
    l: 1.0
    devices:
      A: {d: IBIAS, g: IBIAS, s: VSS}
      T: {d: TAIL1, g: IBIAS, s: VSS}
      S: {d: TAIL2, g: IBIAS, s: VSS}
    ratio: {A: 2, T: 32, S: 16}
    ratio_rows: 2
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
