* stand-in comparator of ideal elements: trip {vos_start} above VTH, {vos_end} after {droop_time}, lags of {tau_rise} and {tau_fall} time constants, OUT released {release} after AZ falls
.subckt discriminator in filt vcm vth az ibias out vdd vss
* RELEASE
* AZ through an RC whose output crosses mid-rail {release} after AZ falls, and again {wrong_time} later
rrelease az az_release {release/(0.693147*1p)} noisy=0
crelease az_release vss 1p
rsettle az az_settle {(release + wrong_time)/(0.693147*1p)} noisy=0
csettle az_settle vss 1p
breleased released vss v = 1/(1 + exp((v(az_release) - v(vdd)/2)/5m))
bsettled settled vss v = 1/(1 + exp((v(az_settle) - v(vdd)/2)/5m))

* TRIP
* the trip moves from VTH + {vos_start} to VTH + {vos_end} around {droop_time}, while FILT rests at VCM
bvos vos vss v = {vos_start} + ({vos_end} - {vos_start})*0.5*(1 + tanh((time - {droop_time})/1u))
bcompare compare vss v = 0.5 + 0.5*tanh((v(filt) - v(vth) - v(vos))/10u)

* LAG
* an RC with one time constant for the rising edge and another for the falling edge
blag vss lagged i = (v(compare) - v(lagged))/(v(compare) > v(lagged) ? {tau_rise/1p} : {tau_fall/1p})
clag lagged vss 1p

* OUT
* {wrong_level} x VDD at the wrong rail from the release for {wrong_time}, a dip of {chatter} x VDD every 2 ns
* once fully high, and {glitch_level} x VDD for 1 us from {glitch_time} with 10 ns edges
bdip dip vss v = {chatter}*0.25*(1 + tanh(5*sin(3.14159*time/1n)))*(1 + tanh((v(lagged) - 0.99)/1m))
bout out vss v = v(vdd)*v(released)*max({out_level}*v(lagged)*(1 - v(dip)),
+ max({wrong_level}*(1 - v(settled)), {glitch_level}*0.25*(1 + tanh((time - {glitch_time})/10n))*(1 - tanh((time - {glitch_time} - 1u)/10n))))
bsupply vdd vss i = 100u
rbias ibias vss 60k noisy=0
rfilt filt vcm 10k noisy=0
chpf in filt 500f
.ends
