name: nmos_odd_1to4
device: sg13_lv_nmos
w: 0.6
l: 0.295
fingers: 1
devices:
  A: {d: IREF, g: IREF, s: VSS}
  B: {d: OUTB, g: IREF, s: VSS}
ratio: {A: 1, B: 4}
dummies: 1
guard_ring: double
guard_net: VDD
bulk: VSS
currents: {IREF: 10e-6, OUTB: 40e-6, VSS: 50e-6, VDD: 0}
