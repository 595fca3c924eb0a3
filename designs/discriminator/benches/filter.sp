* filter: high-pass corner with the discriminator attached, filtered test pulse, discriminator load on FILT
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
vth vth 0 0.604
ibias vdd ibias 5u
vaz az 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.05n 0)
cout out 0 20f
.param t0=40n amp=29.45m trise=2.56n tfall={(286.91n - trise/2)/ln(2)}
vin in inp dc 0 ac 1
bpulse inp 0 v = 0.6 + (time < t0 ? 0 : (time < t0 + trise ? amp*(time - t0)/trise : amp*exp(-(time - t0 - trise)/tfall)))
* stage 1 inputs and the first inverter input float in the subtraction phase, so they are held at their stored voltages
vhp holdp 0 0.6
vhn holdn 0 0.6
vhi holdi 0 0.5
rhp xdut.g1p holdp 100meg noisy=0
rhn xdut.g1n holdn 100meg noisy=0
rhi xdut.inv1 holdi 100meg noisy=0

* KLU runs the extracted block in 40 to 60 % of the default solver's time, with the same figures
* (study Run time of the discriminator benches, section Second round)
.options klu

.control
* STORAGE PHASE
op
let g1p = v(xdut.g1p)
let g1n = v(xdut.g1n)
let inv1 = v(xdut.inv1)
set g1p_stored = "$&g1p"
set g1n_stored = "$&g1n"
set inv1_stored = "$&inv1"
ac dec 50 1e5 1e10
let w = 2*pi*frequency
let cdisc = imag(-i(vin)/v(filt))/w
meas ac c_disc_storage find cdisc at=100e6
let c_disc_storage_ff = c_disc_storage*1e15
print c_disc_storage_ff

* SUBTRACTION PHASE
alter vhp dc = $g1p_stored
alter vhn dc = $g1n_stored
alter vhi dc = $inv1_stored
alter vaz dc = 0
op
ac dec 50 1e5 1e10
let w = 2*pi*frequency
let cdisc = imag(-i(vin)/v(filt))/w
meas ac c_disc_subtraction find cdisc at=100e6
let c_disc_subtraction_ff = c_disc_subtraction*1e15
print c_disc_subtraction_ff
let chpf = mag(i(vin)/(v(in) - v(filt)))/w
meas ac c_hpf find chpf at=100e6
let c_hpf_ff = c_hpf*1e15
print c_hpf_ff
let h = mag(v(filt))
meas ac passband max h from=1e6 to=1e10
let hdb = db(h/passband)
meas ac fc when hdb=-3.0103 rise=1
let fc_mhz = fc/1e6
let passband_ratio = passband
print fc_mhz passband_ratio

* TEST PULSE
tran 20p 60n 0 20p
meas tran filt_peak max v(filt) from=35n to=60n
let amp_mv = (filt_peak - 0.6)*1000
print amp_mv
.endc
.end
