* stand-in 1:8 mirror with a known gain {gain}: a 5 kOhm diode, so 0.5 V at 100 uA, and a current-controlled output
.subckt mirror_n_1to8 iref vss out vdd
vsense iref diode 0
rdiode diode vss 5k
fout out vss vsense {gain}
.ends
