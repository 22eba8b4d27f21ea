Newslew load step, 0.5 to 20 to 0.5 mA with 500 ns edges
.include ../spice/newslew.spice
.include lib/regulating.spice

vsrc vsrc 0 {vdd}
rsrc vsrc vin 0.1
vfb fb fb_in 0
iload vout 0 pwl(0 0.5m 5u 0.5m 5.5u 20m 12u 20m 12.5u 0.5m 20u 0.5m)

.control
set num_threads=1
op
tran 2n 20u
meas tran level_low avg v(vout) from=4u to=5u
meas tran dip min v(vout) from=5u to=12u
meas tran level_high avg v(vout) from=11u to=12u
meas tran peak max v(vout) from=12u to=20u
meas tran level_end avg v(vout) from=19u to=20u
* lowest voltage of both summing nodes through the edges, printed for the datasheet (no row)
meas tran xa_min_v min v(xdut.xamp.xa) from=5u to=20u
meas tran xb_min_v min v(xdut.xamp.xb) from=5u to=20u
let undershoot_mv = (level_low - dip)*1000
let overshoot_mv = (peak - level_end)*1000
print undershoot_mv overshoot_mv
wrdata loadstep.dat v(vout)
.endc
.end
