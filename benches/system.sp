Newslew whole circuit: start-up, trim search by the logic, regulation at 1 mA
.include lib/system_dut.spice

* VDDL up first and the power-on reset over (up to 12 us after VDDL), then VIN from 0 to vdd in 10 us
.param ramp=10u vin_start=20u
* the run ends 40 us after the ramp (70 us at the 10 us ramp); --at ramp=... sets another ramp
.csparam tstop={vin_start+ramp+40u}
vlogic vlsrc 0 pwl(0 0 0.5u {vlogic})
rlogic vlsrc vddl 1
vsrc vsrc 0 pwl(0 0 {vin_start} 0 {vin_start+ramp} {vdd})
rsrc vsrc vin 0.5

.control
set num_threads=1
* steps above 1 ns let the analog solver reject a point after the Icarus shim has passed it
tran 1n $&tstop
wrdata system.dat v(vsrc) v(vout) v(ready) v(xdut.comp_clk) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(vddl)
.endc
.end
