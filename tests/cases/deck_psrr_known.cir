* psrr_db = 43.01 (40 dB flat, then a 100 kHz high-pass at its corner, 3.01 dB more); psrr_10k_db = 60.04 (a tenth of the corner: 20 dB more and 0.04 dB)

vsrc vsrc 0 dc 3.3 ac 1
rsrc vsrc vin 0.1

* VIN to VOUT: 0.01 times s RC/(1 + s RC), RC = 1/(2 pi 100 kHz)
ein ripple 0 vin 0 0.01
chp ripple vout 1.591549431n
rhp vout 0 1k
