* iq_ua = 30: the input current ramps from 20 to 40 uA over the 8 to 10 us window and is 50 uA before it

vsrc vsrc 0 3.3
rsrc vsrc vin 0.1
iload vin 0 pwl(0 50u 7.9u 50u 8u 20u 10u 40u)
