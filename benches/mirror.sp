* mirror: ratio error of the 1:4 mirror at 5 uA with equal drain voltages
* the reference current appears twice, in iin and in the ratio below

xdut iref 0 out vdd mirror_n_1to4
vsup vdd 0 dc {vdd}
iin vdd iref dc 5u
* the output drain follows the diode-connected reference drain
eout out 0 iref 0 1

.control
op
let ratio = -i(eout) / 5e-6
let ratio_err_pct = (ratio / 4 - 1) * 100
print ratio_err_pct
let vgs = v(iref)
print vgs
.endc
.end
