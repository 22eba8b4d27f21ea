* no trip_mv: the boost stays at its 2 nA rest value with inn above inp, so there is no high-side trip; boost_ua = 0.002

vinp inp_src 0 1.2
vinn inn_src 0 1.2
rinp inp_src inp 1k
rinn inn_src inn 1k
vtail boost_tail 0 0.2

* boost drawn from the tail node against the input difference v(inp) - v(inn), with edges
* one 0.25 mV sweep step wide so that the trip does not hang on the deck's current level
bboost boost_tail 0 i = pwl(v(inp) - v(inn), -0.1, 2n, 0.02975, 2n, 0.03, 40u, 0.1, 40u)
