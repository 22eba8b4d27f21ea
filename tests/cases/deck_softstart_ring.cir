* settle_2pct_us = 4.7556: VOUT peaks at 1.87 V and then 1.81 V, and comes back into 1.8 V +-36 mV for good at 6.7556 us; overshoot_mv = 70, the first peak; fb_lag_mv = 50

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

vvout vout 0 pwl(0 0 2u 0 6u 1.87 8u 1.78 10u 1.81 12u 1.8 30u 1.8)
vfb fb 0 pwl(0 1.2 0.5u 1.2 1u 1.1 1.5u 1.3 2u 1.25 3u 1.2 4u 1.15 6u 1.2 30u 1.2)
