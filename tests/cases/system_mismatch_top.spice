* Stand-in top level for the system_mismatch bench. In the follower phase the follower's output
* lies at -0.9 mV + 1.3 mV x (code - 21) from the comparator's reference, so the ideal SAR
* search ends at code 21 and the code nearest the null is 22.
.subckt newslew_analog vin vss vout vref vddl fb fb_in trim4 trim3 trim2 trim1 trim0 cal_l az_l uvlo_en comp_clk comp vin_ok
Bcal cal vss v = v(cal_l) > v(vddl) / 2 ? v(vin) : 0
Baz az vss v = v(az_l) > v(vddl) / 2 ? v(vin) : 0
Bcode code vss v = (v(trim4) > v(vddl) / 2 ? 16 : 0) + (v(trim3) > v(vddl) / 2 ? 8 : 0)
+ + (v(trim2) > v(vddl) / 2 ? 4 : 0) + (v(trim1) > v(vddl) / 2 ? 2 : 0) + (v(trim0) > v(vddl) / 2 ? 1 : 0)
Bout cal_out vss v = v(cal) > 1 && v(az) > 1 ? v(cmp_ref) - 0.9m + 1.3m * (v(code) - 21) : v(cmp_ref) + 0.5
Rref vref cmp_ref 100k
Rcmp cmp_ref vss 1e12
xamp fb vss error_amp
xcmp cal_out cmp_ref comp vddl vss comparator
xcmpu vref vref vin_ok vddl vss comparator
Rvout vout vss 1meg
Rfb vout fb 1k
.ends newslew_analog

.subckt newslew vin vss vout vref vddl clk ready
xan vin vss vout vref vddl fb fb trim4 trim3 trim2 trim1 trim0 cal az uvlo_en comp_clk comp vin_ok newslew_analog
xpor vddl vss rst_n por
xlogic clk rst_n vin_ok comp trim4 trim3 trim2 trim1 trim0 cal az uvlo_en comp_clk ready vddl vss sar_control
.ends newslew
