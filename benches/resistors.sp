* resistors: ratio error of the 1:1 Rppd pair, both driven from one voltage
xdut ra rc rb 0 res_pair
vra ra 0 dc {vdd/4}
vrb rb 0 dc {vdd/4}
vrc rc 0 dc 0

.control
op
let ra_ohm = v(ra) / -i(vra)
let rb_ohm = v(rb) / -i(vrb)
let ratio_err_pct = (ra_ohm / rb_ohm - 1) * 100
print ratio_err_pct ra_ohm rb_ohm
.endc
.end
