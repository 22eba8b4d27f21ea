* no settle_us: the bias generator never starts, so both currents stay at 0 and there is no band to settle into
.param vdd=4.6

* VIN ramps: 2.3 V is reached at 5 us and at 500 us
Vfast srcf 0 pwl(0 0 10u {vdd})
Vslow srcs 0 pwl(0 0 1m {vdd})

* ib_amp currents into their ammeters
Vampf ampf 0 0
Vamps amps 0 0
Ifast 0 ampf pwl(0 0 1m 0)
Islow 0 amps pwl(0 0 1m 0)
