* no rearm_ok of 1: the 1 us reset releases once and never asserts again
.param vlogic=1.8

Vss vss 0 0
Vhalf half 0 {vlogic/2}

* supplies as in the bench: rise, hold, fall at the same rate, 20 us at 0 V, rise again
.param t0=5u hold=20u off=20u
.param ta=1u tb=10u tc=1m

Vshort short_src 0 PWL(0 0 {t0} 0 {t0+ta} {vlogic} {t0+ta+hold} {vlogic} {t0+2*ta+hold} 0
+ {t0+2*ta+hold+off} 0 {t0+3*ta+hold+off} {vlogic})
Rshort short_src vddl_short 10

Vmedium medium_src 0 PWL(0 0 {t0} 0 {t0+tb} {vlogic} {t0+tb+hold} {vlogic} {t0+2*tb+hold} 0
+ {t0+2*tb+hold+off} 0 {t0+3*tb+hold+off} {vlogic})
Rmedium medium_src vddl_medium 10

Vlong long_src 0 PWL(0 0 {t0} 0 {t0+tc} {vlogic} {t0+tc+hold} {vlogic} {t0+2*tc+hold} 0
+ {t0+2*tc+hold+off} 0 {t0+3*tc+hold+off} {vlogic})
Rlong long_src vddl_long 10

* 2.5 uA drawn from the 10 us supply between 20 and 35 us only
Imedium vddl_medium 0 pwl(0 0 19u 0 20u 2.5u 35u 2.5u 36u 0)

* level detectors inside each reset, and the reset outputs; edges are 2 ns wide and centred
* on the instants given
.subckt detect_short
vdetect detect 0 pwl(0 0 {5.8u-1n} 0 {5.8u+1n} {vlogic})
.ends
.subckt detect_medium
vdetect detect 0 pwl(0 0 {12.5u-1n} 0 {12.5u+1n} {vlogic} {38.5u-1n} {vlogic} {38.5u+1n} 0 {73.75u-1n} 0 {73.75u+1n} {vlogic})
.ends
.subckt detect_long
vdetect detect 0 pwl(0 0 {805u-1n} 0 {805u+1n} {vlogic} {1325u-1n} {vlogic} {1325u+1n} 0 {2770u-1n} 0 {2770u+1n} {vlogic})
.ends
xshort detect_short
xmedium detect_medium
xlong detect_long
Vrst_short rst_short 0 pwl(0 0 {6u-1n} 0 {6u+1n} {vlogic})
Vrst_medium rst_medium 0 pwl(0 0 {13u-1n} 0 {13u+1n} {vlogic} {38.5u-1n} {vlogic} {38.5u+1n} 0 {74.25u-1n} 0 {74.25u+1n} {vlogic})
Vrst_long rst_long 0 pwl(0 0 {806.5u-1n} 0 {806.5u+1n} {vlogic} {1325u-1n} {vlogic} {1325u+1n} 0 {2771.5u-1n} 0 {2771.5u+1n} {vlogic})
