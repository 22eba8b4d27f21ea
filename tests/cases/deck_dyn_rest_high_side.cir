* boost_ua = 0.05 (50 nA at rest); trip_mv = 24.9 +-0.15: the boost steps up to 40 uA between inn = 1.16025 and 1.16 V (40 mV below) and between 1.22475 and 1.225 V (25 mV above)

vinp inp_src 0 1.2
vinn inn_src 0 1.2
rinp inp_src inp 1k
rinn inn_src inn 1k
vtail boost_tail 0 0.2

* boost drawn from the tail node against the input difference v(inp) - v(inn), with edges
* one 0.25 mV sweep step wide so that the trip does not hang on the deck's current level
bboost boost_tail 0 i = pwl(v(inp) - v(inn), -0.1, 40u, -0.025, 40u, -0.02475, 50n, 0.03975, 50n, 0.04, 40u, 0.1, 40u)
