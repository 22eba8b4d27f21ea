* settle_us = 7: the 10 us copy leaves the 20 uA +-5% band last at 12 us, 7 us after its 2.3 V instant; the 1 ms copy is settled at 450 us, before its 2.3 V instant, so 0
.param vdd=4.6

* VIN ramps: 2.3 V is reached at 5 us and at 500 us
Vfast srcf 0 pwl(0 0 10u {vdd})
Vslow srcs 0 pwl(0 0 1m {vdd})

* ib_amp currents into their ammeters
Vampf ampf 0 0
Vamps amps 0 0
Ifast 0 ampf pwl(0 0 4u 0 4.1u 24u 12u 24u 12.001u 20u)
Islow 0 amps pwl(0 0 400u 24u 450u 24u 450.001u 20u)
