* mirror_1to8: ratio error of the 1:8 mirror at 100 uA with equal drain voltages
* the reference current appears twice, in iin and in the ratio below

xdut iref 0 out vdd mirror_n_1to8
vsup vdd 0 dc {vdd}
iin vdd iref dc 100u
* the output drain follows the diode-connected reference drain
eout out 0 iref 0 1

.control
op
let ratio = -i(eout) / 100e-6
let ratio_err_pct = (ratio / 8 - 1) * 100
print ratio_err_pct
let vgs = v(iref)
print vgs
.endc
.end
