* no dropout_mv: with the pass gate stuck at 0 V VOUT follows VIN - 50 mV and sits at 2.948 V before the sweep; regulation_error_mv = 1148
.param vdd=3.3

vsrc vsrc 0 pwl(0 {vdd} 2u {vdd} 12u 3.0 22u 3.0 222u 1.6)
rsrc vsrc vin 0.1
ipass vin 0 20m
iload vout 0 20m

* a 0.5 V dip of VOUT at 5 us, before the sweep
vdip dip 0 pwl(0 0 5u 0 5.1u 0.5 5.9u 0.5 6u 0)

bpass vout 0 v = v(vin) - 0.05 - v(dip)
