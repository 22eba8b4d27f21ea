* settle_us = 7.5: the 1 ms copy leaves the 10 uA +-5% band last at 507.5 us, 7.5 us after its 2.3 V instant (500 us); the 10 us copy at 8 us, 3 us after its own
.param vdd=4.6

* VIN ramps: 2.3 V is reached at 5 us and at 500 us
Vfast srcf 0 pwl(0 0 10u {vdd})
Vslow srcs 0 pwl(0 0 1m {vdd})

* ib_amp currents into their ammeters
Vampf ampf 0 0
Vamps amps 0 0
Ifast 0 ampf pwl(0 0 4u 0 4.1u 13u 8u 13u 8.001u 10u)
Islow 0 amps pwl(0 0 450u 12u 507.5u 12u 507.501u 10u)
