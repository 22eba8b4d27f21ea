* no settle_2pct_us: VOUT falls from 1.8 V at 29 us to 1.7 V at 30 us and leaves the 1.775 V +-35.5 mV band at 29.605 us, so it has not settled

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

vvout vout 0 pwl(0 0 2u 0 10u 1.8 29u 1.8 30u 1.7)
vfb fb 0 pwl(0 1.2 2u 1.25 3u 1.2 4u 1.17 6u 1.2 30u 1.2)
