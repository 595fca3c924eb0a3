* storage: VTH step left unstored after a 10 ns storage phase, OUT edges while AZ is high and after release
xdut in filt vcm vth az ibias out vdd 0 discriminator
vsup vdd 0 {vdd}
vcm vcm 0 0.6
vin in 0 0.6
ibias vdd ibias 5u
cout out 0 20f
* A long storage up to 2 ns at VCM + 4 mV - vth_step, settled in the operating point, the step to VCM + 4 mV
* halfway through the subtraction phase, then a 10 ns storage and the release with FILT at rest behind its
* filter. Falling by 15.3 mV the comparator rests through the subtraction phase, and stage 2 reaches its lower
* rail within 10 ns. Rising, the comparator fires, and stage 2 needs 20 ns to reach its upper rail.
.param vth_step=-15.3m subtraction=10n
.param short_start={2n + subtraction} short_end={short_start + 10n}
.csparam phase_end={short_end}
vth vth 0 pwl(0 {0.604 - vth_step} {2n + subtraction/2} {0.604 - vth_step} {2.1n + subtraction/2} 0.604)
vaz az 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 {short_start} 0 {short_start + 50p} {vdd} {short_end} {vdd}
+ {short_end + 50p} 0)

* EDGE LATCH
* A switch with hysteresis about mid-rail holds OUT's side on node side, and ngspice shortens the step while
* OUT nears the switch's threshold, so every crossing shows as a change of side between two points without the
* storage phases' bound on the step. It loads nothing: OUT only controls it.
.param edge_band=10m
vlatch latch 0 1
rlatch latch side 1k
slatch side 0 out 0 edge
.model edge sw vt={vdd/2} vh={edge_band} ron=1 roff=1e12

* KLU halves the run on the extracted block (study Run time of the discriminator benches)
.options klu

.control
* STORAGE PHASES
* The stored voltage is a difference of about 35 uV and moves with the step, so the storage phases run with
* steps of at most 25 ps (study Run time of the discriminator benches, section Second round).
let storage_stop = phase_end + 0.5n
tran 10p $&storage_stop 0 25p
meas tran supply_v find v(vdd) at=0.5n
let mid_rail = supply_v/2

* PHASES
meas tran long_end when v(az)=$&mid_rail fall=1
meas tran short_start when v(az)=$&mid_rail rise=1
meas tran short_end when v(az)=$&mid_rail fall=2
let window_end = short_end + 50n

* STORED VOLTAGE
* Read as AZ falls. The feedback switches open 0.1 to 0.2 ns later and inject alike in both phases, but the
* input switches begin to move the plates towards FILT soon after, by an amount that follows VTH.
let stored = (v(xdut.platep) - v(xdut.g1p)) - (v(xdut.platen) - v(xdut.g1n))
let gates = v(xdut.g1p) - v(xdut.g1n)
meas tran stored_long find stored at=$&long_end
meas tran stored_short find stored at=$&short_end
meas tran gates_long find gates at=$&long_end
meas tran gates_short find gates at=$&short_end
meas tran vth_long find v(vth) at=$&long_end
meas tran vth_short find v(vth) at=$&short_end
let step = vth_short - vth_long
let residual_pct = 100*abs(1 - (stored_short - stored_long)/step)
let gate_residual_pct = 100*abs((gates_short - gates_long)/step)

* OUT EDGES WHILE AZ IS HIGH
* An edge is a change of the latch's side between two points, counted at the second. After a rising step OUT
* is high as AZ rises, and its fall counts as one edge.
let last = length(time) - 1
let low = v(side) gt 0.5
let flips = abs(low[1,last] - low[0,last-1])
let at = time[1,last]
let az_high = (at le long_end) or ((at gt short_start) and (at le short_end))
let out_edges = floor(mean(flips*az_high)*length(flips) + 0.5)
print residual_pct gate_residual_pct
echo "out_edges = $&out_edges"

* RELEASE WINDOW
* The same run again from the start with steps of up to 200 ps, read after AZ falls. With steps of up to 1 ns
* the extracted run of sample 11 at ss_cold stopped on a time step too small at FILT, 3.9 ns in.
set release_start = "$&short_end"
set release_end = "$&window_end"
let release_stop = phase_end + 50.5n
tran 10p $&release_stop 0 200p
let last = length(time) - 1
let low = v(side) gt 0.5
let flips = abs(low[1,last] - low[0,last-1])
let at = time[1,last]
let released = (at gt $release_start) and (at le $release_end)
let release_edges = floor(mean(flips*released)*length(flips) + 0.5)
let time_points = length(time)
print time_points

* FIGURES
* none when the run stops before the release window ends
let run_end = time[last]
if run_end < $release_end
  echo the run ended before the release window closed
  let void_run = run_ended_early
else
  echo "release_edges = $&release_edges"
end
.endc
.end
