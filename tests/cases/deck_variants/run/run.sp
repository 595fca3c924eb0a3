* tiny bench of the deck variant tests
* the kit's .spiceinit, which the script copies beside the deck, puts the models folder on the source path
.lib cornerMOSlv.lib mos_tt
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
