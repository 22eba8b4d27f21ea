Newslew supply rejection at 20 mA
.include ../spice/newslew.spice
.include lib/regulating.spice

vsrc vsrc 0 dc {vdd} ac 1
rsrc vsrc vin 0.1
vfb fb fb_in 0
iload vout 0 20m

.control
set num_threads=1
op
ac dec 20 1k 10meg
let rejection = -db(v(vout)/v(vsrc))
meas ac psrr_db find rejection at=100k
meas ac psrr_10k_db find rejection at=10k
wrdata psrr.dat rejection
.endc
.end
