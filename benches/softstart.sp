Newslew soft start: calibration ends at 2 us, VOUT rises under the loop into 1.8 kohm
.include ../spice/newslew.spice

xdut vin 0 vout vref vddl fb fb trim4 trim3 trim2 trim1 trim0 cal_l az_l uvlo_en comp_clk comp vin_ok newslew_analog

vsrc vsrc 0 {vdd}
rsrc vsrc vin 0.1
vddl vddl 0 {vlogic}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k

* logic levels through 1 kohm with 1 ns edges: code 10000, cal falls at 2 us as ready rises
vcal cal_drive 0 pwl(0 {vlogic} 2u {vlogic} 2.001u 0)
rcal cal_drive cal_l 1k
vuvlo uvlo_drive 0 pwl(0 {vlogic} 2u {vlogic} 2.001u 0)
ruvlo uvlo_drive uvlo_en 1k
rtrim4 vddl trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
raz 0 az_l 1k
rclk 0 comp_clk 1k

rload vout 0 1.8k
cload vout 0 100p

.control
set num_threads=1
tran 5n 30u
meas tran vout_start find v(vout) at=2u
meas tran vout_final avg v(vout) from=28u to=30u
meas tran peak max v(vout) from=2u to=30u
let overshoot_mv = 1000*(peak - vout_final)

* from cal falling until VOUT stays within 2% of its final value
let error = abs(v(vout) - vout_final) - 0.02*vout_final
meas tran last_out when error=0 fall=last
let settle_2pct_us = 1e6*(last_out - 2u)

* and VOUT must still be inside the band when the run ends
let end_error = error[length(error) - 1]

* how far the loop lags while the follower lets go: fb below VREF once it has come down to it
meas tran fb_down when v(fb)=1.2 fall=1 td=2u
meas tran fb_low min v(fb) from=fb_down to=30u
let fb_lag_mv = 1000*(1.2 - fb_low)
print vout_start vout_final overshoot_mv fb_lag_mv
if end_error < 0
  print settle_2pct_us
else
  echo "softstart: VOUT ends outside its 2% band, no settling printed"
end
wrdata softstart.dat v(vout) v(xdut.xsw.ss) v(fb)
.endc
.end
