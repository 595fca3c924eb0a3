name: nmos_guard_net_on_drains
device: sg13_lv_nmos
w: 2.0
l: 0.5
fingers: 2
devices:
  A: {d: VDD, g: INP, s: OUTP}
  B: {d: VDD, g: INN, s: OUTN}
pattern: ABBA
dummies: 1
guard_ring: double
guard_net: VDD
bulk: VSS
twins: [[INP, INN], [OUTP, OUTN]]
currents: {VDD: 60e-6, OUTP: 30e-6, OUTN: 30e-6, INP: 0, INN: 0, VSS: 0}
