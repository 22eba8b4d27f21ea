* undershoot_mv = 200 (1.8 V level, dips of 1.70 V and then 1.60 V); overshoot_mv = 80 (peaks of 1.83 V and then 1.88 V); xa_min_v = 0.5 (first edge), xb_min_v = 0.35 (second edge)

* the amplifier's summing nodes that the deck reads
.subckt amp_standin sense
vxa xa 0 pwl(0 1 5u 1 5.5u 0.5 6u 1 12u 1 12.5u 0.65 13u 1)
vxb xb 0 pwl(0 1 5u 1 5.5u 0.6 6u 1 12u 1 12.5u 0.35 13u 1)
rsense xa sense 1meg
.ends
.subckt dut_standin sense
xamp sense amp_standin
.ends
xdut sense dut_standin
rsense sense 0 1meg

vvout vout 0 pwl(0 1.8 5u 1.8 5.4u 1.70 6u 1.79 7u 1.79 8u 1.60 9u 1.8 12u 1.8 12.3u 1.83 13u 1.8 14u 1.8 15u 1.88 16u 1.8 20u 1.8)
