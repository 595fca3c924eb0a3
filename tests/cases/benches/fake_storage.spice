* stand-in discriminator for the storage bench: C_az of {caz} settling with {tau} to {track} of VTH - VCM, OUT high from {out_rise} to {out_fall} and at {blip_level} of VDD from {blip_at} for {blip_width}
.subckt discriminator in filt vcm vth az ibias out vdd vss
* PHASES
* feedback is 1 while AZ is high and 0 once it falls, and the plates change over as AZ nears VSS
bfeedback feedback vss v = 1/(1 + exp(-(v(az) - v(vdd)/2)/20m))
bchange change vss v = 1/(1 + exp(-(v(az) - v(vdd)/12)/20m))

* FILTER
chpf in filt 500f
rhpf filt vcm 2.5k

* PLATES
bplatep platep vss v = v(change)*v(vth) + (1 - v(change))*v(filt)
bplaten platen vss v = v(vcm)

* STORAGE
* each gate settles through a conductance of C_az / tau while AZ is high and floats on C_az once it falls
cazp platep g1p {caz}
cazn platen g1n {caz}
bfeedbackp g1p vss i = v(feedback)*(v(g1p) - 0.6 - {track}*(v(vth) - v(vcm)))*{caz/tau}
bfeedbackn g1n vss i = v(feedback)*(v(g1n) - 0.6)*{caz/tau}

* OUT
bout out vss v = v(vdd)*(0.5*(tanh((time - {out_rise})/10p) - tanh((time - {out_fall})/10p)) + v(blip))
vblip blip vss pwl(0 0 {blip_at} 0 {blip_at + blip_width} {blip_level} {blip_at + 2*blip_width} 0)

* SUPPLY
rbias ibias vss 240k
rload vdd vss 10k
.ends
