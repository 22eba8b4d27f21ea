Newslew load step at trim code 20, watched for 48 us after the falling edge
.include ../spice/newslew.spice
.include lib/regulating.spice

* bit 2 held high over the mid-scale code of the regulating setup: code 20
vcode2 trim2 0 {vlogic}

vsrc vsrc 0 {vdd}
rsrc vsrc vin 0.1
vfb fb fb_in 0
iload vout 0 pwl(0 0.5m 5u 0.5m 5.5u 20m 12u 20m 12.5u 0.5m 60u 0.5m)

.control
set num_threads=1
op
tran 2n 60u
meas tran level_low avg v(vout) from=4u to=5u
meas tran dip min v(vout) from=5u to=12u
let undershoot_mv = (level_low - dip)*1000
print undershoot_mv
wrdata loadstep.dat v(vout) v(xdut.xdac.gline)
.endc
.end
