* newslew_analog regulating at the mid-scale trim code; logic inputs held through 1 kohm
xdut vin 0 vout vref vddl fb fb_in trim4 trim3 trim2 trim1 trim0 cal_l az_l uvlo_en comp_clk comp vin_ok newslew_analog

* logic rail and reference
vddl vddl 0 {vlogic}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k

* static logic levels: calibration off, clocks stopped, code 10000
rtrim4 vddl trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rcal 0 cal_l 1k
raz 0 az_l 1k
ruvlo 0 uvlo_en 1k
rclk 0 comp_clk 1k

* output capacitance of the supplied logic
cload vout 0 100p

* A current-sink load also admits a solution with the pass device off and VOUT far below ground
.nodeset v(vout)=1.8
