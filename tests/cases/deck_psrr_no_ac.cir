* no psrr_db: the supply carries no AC stimulus, so VOUT over the supply is 0/0

vsrc vsrc 0 dc 3.3
rsrc vsrc vin 0.1

* VIN to VOUT: 0.01 times s RC/(1 + s RC), RC = 1/(2 pi 100 kHz)
ein ripple 0 vin 0 0.01
chp ripple vout 1.591549431n
rhp vout 0 1k
