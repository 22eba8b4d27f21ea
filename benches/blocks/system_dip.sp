Newslew whole circuit with a VIN dip after ready
.include ../lib/system_dut.spice

* VIN from 0 to vdd in 10 us after the reset, then from 2.3 V down to 2.15 V and back
* between 50 and 60 us: regulation must carry on, with no new calibration, so ready_margin
* (lowest ready after 47 us less half of VDDL) stays positive; ready rises near 45 us at slow
vlogic vlsrc 0 pwl(0 0 0.5u {vlogic})
rlogic vlsrc vddl 1
vsrc vsrc 0 pwl(0 0 20u 0 30u {vdd} 48u {vdd} 50u 2.3 52u 2.15 58u 2.15 60u 2.3 62u {vdd})
rsrc vsrc vin 0.5

.control
set num_threads=1
tran 1n 70u
meas tran vddl_end find v(vddl) at=20.5u
meas tran ready_low min v(ready) from=47u to=70u
meas tran vout_dip min v(vout) from=48u to=70u
meas tran vout_end avg v(vout) from=68u to=70u
let ready_margin = ready_low - vddl_end/2
let dip_mv = (1.8 - vout_dip)*1000
print ready_margin dip_mv
.endc
.end
