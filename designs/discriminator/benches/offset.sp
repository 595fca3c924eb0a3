* offset: FILT ramped up and down through VTH 20 ns after AZ falls and again after the 90 us hold
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
.param vth_offset=4m span=4m slope=0.05m/1n
* With a cycle of 0 the storage is the one in the operating point. With a longer cycle the block stores in
* the operating point, holds until the cycle ends and stores again, and IN carries the CSA test pulse with an
* amplitude of pulse_amp from pulse_lead before AZ rises the second time.
.param cycle=0 pulse_amp=0 pulse_lead=6n
.param store_end={cycle + 10n} ramp={(vth_offset + span)/slope} start1={store_end + 20n} start2={cycle + 90u}
.csparam vth_offset={vth_offset} ramp={ramp} start1={start1} start2={start2} cycle={cycle}
+ pulse_start={cycle - pulse_lead}
vth vth 0 {0.6 + vth_offset}
.param t0={cycle - pulse_lead} trise=2.56n tfall={(286.91n - trise/2)/ln(2)} amp={pulse_amp*(cycle > 0 ? 1 : 0)}
bin in 0 v = 0.6 + (time < t0 ? 0 : (time < t0 + trise ? amp*(time - t0)/trise : amp*exp(-(time - t0 - trise)/tfall)))
ibias vdd ibias 5u
* AZ is the sum of the first storage and the second, which a cycle of 0 leaves out
.param second={max(cycle, 20n)} second_level={cycle > 0 ? vdd : 0}
vaz az azsecond pwl(0 {vdd} 10n {vdd} 10.05n 0)
vazsecond azsecond 0 pwl(0 0 {second} 0 {second + 50p} {second_level} {second + 10n} {second_level}
+ {second + 10.05n} 0)
cout out 0 20f
.options reltol=1e-5
* KLU halves the run on the extracted block and gives the same figures. gmin is a tenth of the default,
* because with 1e-12 the schematic run of sample 27 at ss_cold stopped on a time step too small at TAIL1,
* 255 ns into the first ramp (commit 9cc406e); with 1e-13 it runs, and the other 40 samples at ff_cold
* give the same vos_mv and droop_mv to 0.1 uV
.options klu gmin=1e-13
* FILT rests at VCM, so the first inverter's off switch sees its operating voltage through the hold. After a
* cycle the source only takes FILT over 10 ns after AZ falls, so that the pulse reaches the storage plates
* through the block's own filter.
vfilt filtsource 0 pwl(0 0.6 {start1} 0.6 {start1 + ramp} {0.6 + vth_offset + span} {start1 + 2*ramp} 0.6
+ {start2} 0.6 {start2 + ramp} {0.6 + vth_offset + span} {start2 + 2*ramp} 0.6)
.param taken={cycle > 0 ? 0 : 1}
vtake take 0 pwl(0 {taken} {store_end + 10n} {taken} {store_end + 10.1n} 1)
stake filtsource filt take 0 takeover
.model takeover sw vt=0.5 vh=0.2 ron=1m roff=1e15

.control
let stop = start2 + 2*ramp + 20e-9
* The step grows to 1 us while FILT rests through the hold and shrinks again at the ramps' breakpoints and
* OUT's edges. Against a step of at most 200 ns this gives the same trips to the printed digit in far fewer
* points (study Run time of the discriminator benches). With 2 us some extracted runs stopped on a time step
* too small in the second ramp.
tran 0.1n $&stop 0 1u
let time_points = length(time)
print time_points
meas tran supply_v find v(vdd) at=20n
let mid_rail = supply_v/2
let low_limit = supply_v/10
let vth_level = 0.6 + vth_offset
let void = 0

* WINDOWS
let steady_from = start1 - 8e-9
let end1 = start1 + 2*ramp
let settled1 = end1 + 50e-9
let end2 = start2 + 2*ramp

* OUT LOW AND STEADY BEFORE EACH RAMP
meas tran out_before_start max v(out) from=$&steady_from to=$&start1
meas tran out_before_end max v(out) from=$&settled1 to=$&start2
if out_before_start > low_limit
  echo OUT was not low before the first ramp
  let void = 1
  let void_run = out_high_before_ramp
end
if out_before_end > low_limit
  echo OUT was not low before the second ramp
  let void = 1
  let void_run = out_high_before_ramp
end

* TRIPS
meas tran t_up_start when v(out)=$&mid_rail rise=1 from=$&start1 to=$&end1
meas tran t_down_start when v(out)=$&mid_rail fall=1 from=$&t_up_start to=$&settled1
meas tran t_up_end when v(out)=$&mid_rail rise=1 from=$&start2 to=$&end2
meas tran t_down_end when v(out)=$&mid_rail fall=1 from=$&t_up_end to=$&stop
meas tran up_start find v(filt) at=$&t_up_start
meas tran down_start find v(filt) at=$&t_down_start
meas tran up_end find v(filt) at=$&t_up_end
meas tran down_end find v(filt) at=$&t_down_end

* ONE EDGE EACH WAY
* OUT must stay on its side of mid-rail before, between and after the two crossings of a ramp. The
* windows keep 1 ns from each crossing, because a measured time is kept to 7 digits (10 ps at 90 us).
let up_start_late = t_up_start + 1e-9
let up_start_early = t_up_start - 1e-9
let down_start_late = t_down_start + 1e-9
let down_start_early = t_down_start - 1e-9
let up_end_late = t_up_end + 1e-9
let up_end_early = t_up_end - 1e-9
let down_end_late = t_down_end + 1e-9
let down_end_early = t_down_end - 1e-9
meas tran before_start max v(out) from=$&start1 to=$&up_start_early
meas tran high_start min v(out) from=$&up_start_late to=$&down_start_early
meas tran after_start max v(out) from=$&down_start_late to=$&settled1
meas tran before_end max v(out) from=$&start2 to=$&up_end_early
meas tran high_end min v(out) from=$&up_end_late to=$&down_end_early
meas tran after_end max v(out) from=$&down_end_late to=$&stop
let edges = unitvec(6)
let edges[0] = before_start gt 0.55*supply_v
let edges[1] = high_start lt 0.45*supply_v
let edges[2] = after_start gt 0.55*supply_v
let edges[3] = before_end gt 0.55*supply_v
let edges[4] = high_end lt 0.45*supply_v
let edges[5] = after_end gt 0.55*supply_v
if vecmax(edges) > 0
  echo OUT crossed mid-rail more than once in a ramp
  let void = 1
  let void_run = out_garbled
end

* PULSE
* FILT's peak over VCM from the pulse's start until AZ rises, after a cycle
if cycle > 0
  meas tran filt_peak max v(filt) from=$&pulse_start to=$&cycle
  let pulse_filt_mv = 1000*(filt_peak - 0.6)
  print pulse_filt_mv
end

* FIGURES
let lag_start_mv = 1000*(up_start - down_start)/2
let lag_end_mv = 1000*(up_end - down_end)/2
let trip_start_mv = 1000*((up_start + down_start)/2 - vth_level)
let trip_end_mv = 1000*((up_end + down_end)/2 - vth_level)
print lag_start_mv lag_end_mv trip_start_mv trip_end_mv
if void = 0
  let vos_mv = trip_end_mv
  let droop_mv = trip_end_mv - trip_start_mv
  print vos_mv droop_mv
end
.endc
.end
