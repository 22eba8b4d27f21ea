* Stand-ins with known answers for the trim bench's decks: no PDK, behavioural sources only

* kit devices of the comparator deck, as leaks and a plain capacitor
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 1e9
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 1e9
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 0.5p
.ends

* comparator that decides high above 3.1 mV of inp - inn
.subckt comparator inp inn clk out vddl vss
Bout out vss v = v(inp) - v(inn) > 3.1m ? v(vddl) : 0
.ends

* Calibration path and regulating loop. The follower offset is -12.3 mV + 0.8 mV x code,
* it settles with 50 ns and grows e-fold by ln 12 in 1 us while evaluating (a gain of
* exactly 12). VOUT is 1.8 V + 1 mV x (code - 15) + 0.5 mV/V x (VIN - 3.3 V) in regulation.
.subckt trim_analog vin vss vout vref vddl fb fb_in trim4 trim3 trim2 trim1 trim0 cal_l az_l comp_clk comp
Bcal cal vss v = v(cal_l) > v(vddl) / 2 ? v(vin) : 0
Baz az vss v = v(az_l) > v(vddl) / 2 ? v(vin) : 0
Bcode code vss v = (v(trim4) > v(vddl) / 2 ? 16 : 0) + (v(trim3) > v(vddl) / 2 ? 8 : 0)
+ + (v(trim2) > v(vddl) / 2 ? 4 : 0) + (v(trim1) > v(vddl) / 2 ? 2 : 0) + (v(trim0) > v(vddl) / 2 ? 1 : 0)
Bvos vos vss v = -12.3m + 0.8m * v(code)
Bx vss offset i = v(cal) > 1 ? (v(az) > 1 ? 1p * (v(vos) - v(offset)) / 50n : 1p * 2.484907e6 * v(offset)) : -1p * v(offset) / 50n
Cx offset vss 1p
Rx offset vss 1e12
Bout cal_out vss v = v(vref) + v(offset)
Bvout vout vss v = v(cal) > 1 ? 0 : 1.8 + 1m * (v(code) - 15) + 0.5m * (v(vin) - 3.3)
Rfb fb vss 1meg
Rcomp comp vss 1meg
.ends
