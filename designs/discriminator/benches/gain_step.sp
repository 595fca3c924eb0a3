* gain_step: FILT to stage 2 output from 0.2 mV steps on FILT after a storage phase
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
vth vth 0 0.6
vin in 0 0.6
vfilt filt 0 pwl(0 0.6 200n 0.6 201n 0.5998 400n 0.5998 401n 0.6 600n 0.6 601n 0.6002)
ibias vdd ibias 5u
vaz az 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
cout out 0 20f
.options reltol=1e-5
* KLU runs the extracted block in 40 to 60 % of the default solver's time, with the same figures
* (study Run time of the discriminator benches, section Second round)
.options klu

.control
tran 100p 800n 0 500p
meas tran s2_low avg v(xdut.s2out) from=350n to=400n
meas tran s2_mid avg v(xdut.s2out) from=550n to=600n
meas tran s2_high avg v(xdut.s2out) from=750n to=800n
let gain_down = (s2_mid - s2_low)/0.2e-3
let gain_up = (s2_high - s2_mid)/0.2e-3
let a0_step_db = 20*log10((s2_high - s2_low)/0.4e-3)
print gain_down gain_up a0_step_db
.endc
.end
