* gain: FILT to stage 2 output at 100 kHz in the subtraction phase, stage 1 inputs held at their stored voltages
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
vth vth 0 0.6
vin in 0 0.6
vfilt filt 0 dc 0.6 ac 1
ibias vdd ibias 5u
vaz az 0 {vdd}
cout out 0 20f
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
let tail1 = v(xdut.tail1)
let inv1 = v(xdut.inv1)
set g1p_stored = "$&g1p"
set g1n_stored = "$&g1n"
set tail1_stored = "$&tail1"
set inv1_stored = "$&inv1"
let g1p_stored_v = g1p
let g1n_stored_v = g1n
let tail1_stored_v = tail1
print g1p_stored_v g1n_stored_v tail1_stored_v

* SUBTRACTION PHASE AT THE HELD POINT
alter vhp dc = $g1p_stored
alter vhn dc = $g1n_stored
alter vhi dc = $inv1_stored
alter vaz dc = 0
op
let g1p_held_v = v(xdut.g1p)
let g1n_held_v = v(xdut.g1n)
let tail1_held_v = v(xdut.tail1)
print g1p_held_v g1n_held_v tail1_held_v
let offsets = unitvec(3)
let offsets[0] = abs(g1p_held_v - $g1p_stored)
let offsets[1] = abs(g1n_held_v - $g1n_stored)
let offsets[2] = abs(tail1_held_v - $tail1_stored)
let held_off_mv = 1000*vecmax(offsets)
print held_off_mv
set held_off = "$&held_off_mv"

* GAIN
* A gain read more than 5 mV from the stored point is not the preamplifier's gain at its operating point, so
* such a run is void, unless the preamplifier no longer amplifies at all there (below 0 dB), which fails the
* row whatever the point.
ac dec 20 1e4 1e9
meas ac gain_db find vdb(xdut.s2out) at=100e3
if $held_off > 5
  echo held point more than 5 mV from the stored point
  if gain_db < 0
    echo "a0_db = $&gain_db"
  else
    let void_run = held_point_off
  end
else
  echo "a0_db = $&gain_db"
end
.endc
.end
