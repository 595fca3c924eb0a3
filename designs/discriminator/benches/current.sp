* current: supply current in the subtraction phase, bias reference included
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
.param vth_offset=4m
vth vth 0 {0.6 + vth_offset}
vin in 0 0.6
ibias vdd ibias 5u
vaz az 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
cout out 0 20f

* KLU runs the extracted block in 40 to 60 % of the default solver's time, with the same figures
* (study Run time of the discriminator benches, section Second round)
.options klu

.control
* The supply settles within 150 ns and is averaged over the last 50 ns, so the step may grow to 1 ns
tran 20p 200n 0 1n
meas tran supply avg i(vsup) from=150n to=200n
let idd_ua = -supply*1e6
print idd_ua

* VTH at VCM puts the first inverter at its switching point
alterparam vth_offset = 0
reset
tran 20p 200n 0 1n
meas tran supply_at_vcm avg i(vsup) from=150n to=200n
let idd_vth_at_vcm_ua = -supply_at_vcm*1e6
print idd_vth_at_vcm_ua
.endc
.end
