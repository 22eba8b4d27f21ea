Newslew dropout at 20 mA
.include ../spice/newslew.spice
.include lib/regulating.spice

* VIN falls from 3.0 V to 1.6 V at 7 mV/us, slow against the loop, so each point is a DC point.
* A .dc sweep through the same range stalls in gmin stepping at the fast corner.
vsrc vsrc 0 pwl(0 {vdd} 2u {vdd} 12u 3.0 22u 3.0 222u 1.6)
rsrc vsrc vin 0.1
vfb fb fb_in 0
iload vout 0 20m

.control
set num_threads=1
tran 20n 222u
meas tran vreg find v(vout) at=22u
let vlow = 0.98*vreg
meas tran vin_drop find v(vin) when v(vout)=vlow fall=1 td=22u
let dropout_mv = (vin_drop - vlow)*1000

* a level far from 1.8 V is no regulation (a gate stuck at 0 V gives a small false dropout)
let regulation_error_mv = 1000*abs(vreg - 1.8)
print regulation_error_mv
if regulation_error_mv < 30
  print dropout_mv
else
  echo "dropout: VOUT at $&vreg V before the sweep is not regulated, no dropout printed"
end
.endc
.end
