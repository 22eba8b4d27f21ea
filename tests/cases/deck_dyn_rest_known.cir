* boost_ua = 0.002 (2 nA at rest); trip_mv = 29.9 +-0.15: the boost steps up to 40 uA between inn = 1.17025 and 1.17 V (30 mV below) and between 1.23975 and 1.24 V (40 mV above)

vinp inp_src 0 1.2
vinn inn_src 0 1.2
rinp inp_src inp 1k
rinn inn_src inn 1k
vtail boost_tail 0 0.2

* boost drawn from the tail node against the input difference v(inp) - v(inn), with edges
* one 0.25 mV sweep step wide so that the trip does not hang on the deck's current level
bboost boost_tail 0 i = pwl(v(inp) - v(inn), -0.1, 40u, -0.04, 40u, -0.03975, 2n, 0.02975, 2n, 0.03, 40u, 0.1, 40u)
