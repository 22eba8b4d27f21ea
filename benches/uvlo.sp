Newslew UVLO trip on a slow VIN ramp, with both comparators strobing against VREF
.include ../spice/newslew.spice

* VIN from 2.05 to 2.4 V at 2 mV/us, each comparator strobed at 1 MHz with 5 ns edges as the
* logic does before calibration; VREF through 1 kohm, as in every bench
vsrc vsrc 0 pwl(0 2.05 5u 2.05 180u 2.4)
rsrc vsrc vin 0.5
vddl vddl 0 {vlogic}
vhalf half 0 {vlogic/2}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k
vclk clk_src 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50
ven enable 0 {vlogic}

xuvlo vin tap enable vref ref 0 uvlo_divider
xcmpu tap ref clk vin_ok vddl 0 comparator

* the trim comparator on the same VREF, its cal_out input parked near VREF by the amplifier
* (az is low before the search, so follower_load is let go)
vcal cal_src 0 1.25
rcal cal_src cal_out 10k
ccal cal_out 0 0.29p
xcmp cal_out vref clk comp vddl 0 comparator

.control
set num_threads=1
tran 2n 180u
let threshold = v(half)[0]
meas tran trip_at when v(vin_ok)=$&threshold rise=1
meas tran trip_v find v(vsrc) at=trip_at
meas tran vref_dip min v(vref) from=5u to=180u
let vref_dip_mv = 1000*(1.2 - vref_dip)
print trip_v vref_dip_mv
.endc
.end
