* no settle_us: the 1 ms copy settles at 507.5 us but then drifts to 11 uA, 10% above the 10 us copy, and ends two bands off
.param vdd=4.6

* VIN ramps: 2.3 V is reached at 5 us and at 500 us
Vfast srcf 0 pwl(0 0 10u {vdd})
Vslow srcs 0 pwl(0 0 1m {vdd})

* ib_amp currents into their ammeters
Vampf ampf 0 0
Vamps amps 0 0
Ifast 0 ampf pwl(0 0 4u 0 4.1u 13u 8u 13u 8.001u 10u)
Islow 0 amps pwl(0 0 450u 12u 507.5u 12u 507.501u 10u 600u 10u 1.01m 11u)
