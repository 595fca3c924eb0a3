* caps: worst error of the 1:2:4:8 ratios, from AC currents at 1 MHz
xdut top b1 b2 b4 b8 0 caps_1248
vtop top 0 dc {vdd/2} ac 1
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb4 b4 0 dc 0
vb8 b8 0 dc 0

.control
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vb1)))
let err2 = (abs(imag(i(vb2))) / c1 / 2 - 1) * 100
let err4 = (abs(imag(i(vb4))) / c1 / 4 - 1) * 100
let err8 = (abs(imag(i(vb8))) / c1 / 8 - 1) * 100
let c1_ff = c1 / (2 * pi * 1e6) * 1e15
print c1_ff err2 err4 err8
* WORST BY MAGNITUDE, SIGN KEPT
let worst = err2
if abs(err4) > abs(worst)
  let worst = err4
end
if abs(err8) > abs(worst)
  let worst = err8
end
let ratio_err_pct = worst
print ratio_err_pct
.endc
.end
