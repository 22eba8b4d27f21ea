* dropout_mv = 177.9: VOUT holds 1.79 V down to VIN = 1.95 V and then falls 2 V a volt, so it reaches 0.98 x 1.79 = 1.7542 V at VIN = 1.9321 V; regulation_error_mv = 10
.param vdd=3.3

vsrc vsrc 0 pwl(0 {vdd} 2u {vdd} 12u 3.0 22u 3.0 222u 1.6)
rsrc vsrc vin 0.1
ipass vin 0 20m
iload vout 0 20m

* a 0.5 V dip of VOUT at 5 us, before the sweep
vdip dip 0 pwl(0 0 5u 0 5.1u 0.5 5.9u 0.5 6u 0)

bpass vout 0 v = min(1.79, 2*v(vin) - 2.11) - v(dip)
