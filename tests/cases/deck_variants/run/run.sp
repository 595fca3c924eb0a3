* tiny bench of the deck variant tests
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells.spice
xdut in az out ibias vdd 0 tiny
vsup vdd 0 1.2
vin in 0 0.8
vaz az 0 0
ibias vdd ibias 5u
.control
op
let out_v = v(out)
print out_v
let tail_v = v(xdut.tail1)
print tail_v
.endc
.end
