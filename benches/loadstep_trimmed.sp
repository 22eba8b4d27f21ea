Newslew load step at a held trim code (20 unless set), watched for 48 us after the falling edge
.include ../spice/newslew.spice
.include lib/regulating.spice

* The five trim bits are driven over the regulating setup's mid-scale code; --at code=... sets
* another code.
.param code=20
vcode4 trim4 0 {vlogic*floor(code/16)}
vcode3 trim3 0 {vlogic*(floor(code/8)-2*floor(code/16))}
vcode2 trim2 0 {vlogic*(floor(code/4)-2*floor(code/8))}
vcode1 trim1 0 {vlogic*(floor(code/2)-2*floor(code/4))}
vcode0 trim0 0 {vlogic*(code-2*floor(code/2))}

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
