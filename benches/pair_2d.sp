* pair_2d: systematic offset of the PMOS two-row pair at its declared current
.param vcm=0.5
.param vdrain=0.3

xdut outn inp tail outp inn vdd pair_p_2d
vsup vdd 0 dc {vdd}
vcm cm 0 dc {vcm}
vinp inp cm dc 0
vinn inn cm dc 0
vdn outn 0 dc {vdrain}
vdp outp 0 dc {vdrain}
itail vdd tail dc 60u
* holds TAIL at AC ground, so a twin net's capacitance includes its coupling to TAIL
ctail tail 0 1

.control
* BALANCE POINT
dc vinp -2m 2m 10u
let imbalance = i(vdn) - i(vdp)
let vdiff = v(inp) - v(inn)
meas dc vbal find vdiff when imbalance=0
let vos_uv = vbal * 1e6
print vos_uv

* TWIN NET CAPACITANCE AT 1 MHZ
alter vinp dc = $&vbal
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let cinp_ff = abs(imag(i(vinp))) / (2 * pi * 1e6) * 1e15
print cinp_ff
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 1meg 1meg
let cinn_ff = abs(imag(i(vinn))) / (2 * pi * 1e6) * 1e15
print cinn_ff
alter @vinn[acmag] = 0
alter @vdn[acmag] = 1
ac lin 1 1meg 1meg
let coutn_ff = abs(imag(i(vdn))) / (2 * pi * 1e6) * 1e15
print coutn_ff
alter @vdn[acmag] = 0
alter @vdp[acmag] = 1
ac lin 1 1meg 1meg
let coutp_ff = abs(imag(i(vdp))) / (2 * pi * 1e6) * 1e15
print coutp_ff
.endc
.end
