* settle_2pct_us = 8.56: VOUT peaks at 1.82 V and then 1.85 V, and comes back into 1.8 V +-36 mV for good at 10.56 us; overshoot_mv = 50, the second peak; fb_lag_mv = 30 (fb falls through 1.2 V at 3 us, 1.1 V before 2 us is ignored)

* the soft-start node that the deck writes out
.subckt soft_switch out
vss ss 0 1.2
rss ss out 1k
.ends
.subckt analog_standin ss_out
xsw ss_out soft_switch
.ends
xdut ss_out analog_standin
rss_out ss_out 0 1k

vvout vout 0 pwl(0 0 2u 0 6u 1.82 8u 1.79 10u 1.85 12u 1.8 30u 1.8)
vfb fb 0 pwl(0 1.2 0.5u 1.2 1u 1.1 1.5u 1.3 2u 1.25 3u 1.2 4u 1.17 6u 1.2 30u 1.2)
