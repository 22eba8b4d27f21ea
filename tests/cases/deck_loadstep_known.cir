* undershoot_mv = 190 (1.81 V before the step, dips of 1.62 V and then 1.70 V, a 1.5 V dip at 2 us is ignored); overshoot_mv = 55 (1.805 V at the end, peaks of 1.86 V and then 1.83 V); xa_min_v = 0.45 (second edge), xb_min_v = 0.4 (first edge)

* the amplifier's summing nodes that the deck reads
.subckt amp_standin sense
vxa xa 0 pwl(0 1 2.9u 1 3u 0.1 3.1u 1 5u 1 5.5u 0.6 6u 1 12u 1 12.5u 0.45 13u 1)
vxb xb 0 pwl(0 1 2.9u 1 3u 0.1 3.1u 1 5u 1 5.5u 0.4 6u 1 12u 1 12.5u 0.7 13u 1)
rsense xa sense 1meg
.ends
.subckt dut_standin sense
xamp sense amp_standin
.ends
xdut sense dut_standin
rsense sense 0 1meg

vvout vout 0 pwl(0 1.81 2u 1.5 2.5u 1.81 5u 1.81 5.4u 1.62 6u 1.79 7u 1.79 8u 1.70 9u 1.79 12u 1.79 12.3u 1.86 13u 1.805 14u 1.805 15u 1.83 16u 1.805 20u 1.805)
