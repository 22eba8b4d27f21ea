Newslew dynamic biaser at rest: boost into the tail with both inputs at 1.2 V, and its trip point
xdut inp inn boost_tail boost_fold_a boost_fold_b ib_dyn vin 0 dynamic_bias

vsrc vin 0 {vdd}

* inputs at 1.2 V through the divider's and the soft-start node's source impedance
vinp inp_src 0 1.2
vinn inn_src 0 1.2
rinp inp_src inp 1k
rinn inn_src inn 1k

* tail node near 0.2 V, folding nodes 0.25 V below VIN
vtail boost_tail 0 0.2
vfolda boost_fold_a vin -0.25
vfoldb boost_fold_b vin -0.25

* bias_gen's output mirror: 0.5 uA with its output resistance
ibias vin ib_dyn 0.5u
rbias vin ib_dyn 1g

.control
set num_threads=1
* A failed operating point must stop the run, not fall back on a transient op.
optran 1 1 1 0 10u 0
op
let boost_ua = -i(vtail)*1e6
print boost_ua

* trip point: input difference at which the boost into the tail reaches 1 uA, on either side.
* The falling-step side is limited to a few uA at the slow corner, so the level is kept low.
* Only inn moves, so the common mode shifts by half the difference.
dc vinn 1.1 1.3 0.25m
let boost = -i(vtail)
meas dc inn_low when boost=1u fall=1
meas dc inn_high when boost=1u rise=last
let trip_mv = min(1.2 - inn_low, inn_high - 1.2)*1000
print trip_mv
.endc
.end
