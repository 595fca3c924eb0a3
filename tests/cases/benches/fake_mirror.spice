* stand-in 1:N mirror with a known gain {gain}: a diode and a current-controlled output
.subckt mirror_n_1to4 iref vss out vdd
vsense iref diode 0
rdiode diode vss 70k
fout out vss vsense {gain}
.ends
