* delay_budget: the delay bench on the second block's netlist with the signal path's wiring budget attached
xdut in filt vcm vth az ibias out vdd 0 discriminator_next
vsup vdd 0 {vdd}
vcm vcm 0 0.6
.param vth_offset=4m
vth vth 0 {0.6 + vth_offset}
ibias vdd ibias 5u
vaz az 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
cout out 0 20f

* WIRING BUDGET
* Each net's budget as capacitance to ground, but for twin_share of the 4 fF of S1N and S1P, which lies between
* the lean twins and counts in the budget of both.
.param twin_share=2f
cs1n xdut.s1n 0 {4f - twin_share}
cs1p xdut.s1p 0 {4f - twin_share}
cs1 xdut.s1n xdut.s1p {twin_share}
cs2out xdut.s2out 0 4f
cs2diode xdut.s2diode 0 3f
cinv1out xdut.inv1out 0 3f
cinv1 xdut.inv1 0 2f
.param t0=40n amp=29.45m trise=2.56n tfall={(286.91n - trise/2)/ln(2)}
bin in 0 v = 0.6 + (time < t0 ? 0 : (time < t0 + trise ? amp*(time - t0)/trise : amp*exp(-(time - t0 - trise)/tfall)))

* KLU runs the extracted block in 40 to 60 % of the default solver's time, with the same figures
* (study Run time of the discriminator benches, section Second round)
.options klu

.control
* FILTERED AMPLITUDE
tran 10p 55n 0 20p
meas tran filt_peak max v(filt) from=35n to=55n
let amp_mv = (filt_peak - 0.6)*1000
print amp_mv
let half = (filt_peak - 0.6)/2
set half_value = "$&half"

* VTH AT HALF THE AMPLITUDE
alterparam vth_offset = $half_value
reset
tran 10p 55n 0 20p
let vth_level = 0.6 + $half_value
meas tran supply_v find v(vdd) at=30n
let mid_rail = supply_v/2
meas tran filt_cross when v(filt)=$&vth_level rise=1 from=35n
meas tran out_before max v(out) from=20n to=$&filt_cross
if out_before > mid_rail
  echo OUT was high before FILT crossed VTH
  let void_run = out_high_before_crossing
end
meas tran td trig v(filt) val=$&vth_level rise=1 from=35n targ v(out) val=$&mid_rail rise=1 from=$&filt_cross
let td_ns = td*1e9
print td_ns
.endc
.end
