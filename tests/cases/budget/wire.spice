* one straight Metal1 wire, no devices
.subckt wire A
.ends wire
