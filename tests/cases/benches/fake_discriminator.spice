* stand-in discriminator of ideal elements: RC filter {chpf} {rhpf} {cdisc_storage} {cdisc_subtraction}, gain {gain} and noise of {rnoise} to S2OUT, delay {delay} to OUT, supply {idd}
.subckt discriminator in filt vcm vth az ibias out vdd vss
* PHASE
* release is 0 while AZ is high and 1 once it falls
brelease release vss v = 1/(1 + exp((v(az) - v(vdd)/2)/20m))

* FILTER
chpf in filt {chpf}
rhpf filt vcm {rhpf} noisy=0
cstorage filt vss {cdisc_storage}
* the rest of the subtraction load is bootstrapped away while AZ is high
csubtraction filt bootstrap {cdisc_subtraction - cdisc_storage}
bbootstrap bootstrap vss v = v(filt)*(1 - v(release))

* HELD POINT
* stiff sources, so the 100 MOhm holds of the benches cannot pull them
bg1p g1p vss v = 0.6 + {g1p_shift}*v(release)
bg1n g1n vss v = 0.6 + {g1n_shift}*v(release)
btail1 tail1 vss v = 0.23 + {tail1_shift}*v(release)
vinv1 inv1 vss 0.5

* GAIN AND NOISE
* S2OUT is loaded by nothing, so the whole thermal noise of rnoise reaches it at every frequency
bstage2 stage2 vss v = 0.6 + {gain}*(v(filt) - v(vth))
rnoise stage2 s2out {rnoise}

* DELAY
* the line is matched at both ends, so OUT is the comparator delayed by exactly {delay}
bcompare compare vss v = 0.5 + 0.5*tanh((v(filt) - v(vth) + {vos})/1m)
rsend compare near 50 noisy=0
tdelay near vss far vss z0=50 td={delay}
rload far vss 50 noisy=0
* a glitch of {glitch} x VDD that rises as FILT crosses VTH - {glitch_lead} and lasts {glitch_width}
bearly early vss v = 0.5 + 0.5*tanh((v(filt) - v(vth) + {glitch_lead})/0.1m)
rearly early early_near 50 noisy=0
twidth early_near vss early_far vss z0=50 td={glitch_width}
rearly_load early_far vss 50 noisy=0
bout out vss v = v(vdd)*({out_level}*2*v(far) + {glitch}*v(early)*(1 - 2*v(early_far)))

* SUPPLY
bsupply vdd vss i = {idd} + ({idd_storage} - {idd})*(1 - v(release)) + {idd_at_vcm}*exp(-((v(vth) - v(vcm))/1m)^2)
rbias ibias vss 60k noisy=0
.ends
