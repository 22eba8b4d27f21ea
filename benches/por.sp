por: release level on 1 us, 10 us and 1 ms vddl ramps, re-assertion after 20 us at 0 V, idle current

Vss vss 0 0
Vhalf half 0 {vlogic/2}

* each supply rises, holds, falls at the same rate, stays at 0 V for 20 us and rises again
.param t0=5u hold=20u off=20u
.param ta=1u tb=10u tc=1m

Vshort short_src 0 PWL(0 0 {t0} 0 {t0+ta} {vlogic} {t0+ta+hold} {vlogic} {t0+2*ta+hold} 0
+ {t0+2*ta+hold+off} 0 {t0+3*ta+hold+off} {vlogic})
Rshort short_src vddl_short 10
Xshort vddl_short vss rst_short por
Cshort rst_short vss 20f

Vmedium medium_src 0 PWL(0 0 {t0} 0 {t0+tb} {vlogic} {t0+tb+hold} {vlogic} {t0+2*tb+hold} 0
+ {t0+2*tb+hold+off} 0 {t0+3*tb+hold+off} {vlogic})
Rmedium medium_src vddl_medium 10
Xmedium vddl_medium vss rst_medium por
Cmedium rst_medium vss 20f

Vlong long_src 0 PWL(0 0 {t0} 0 {t0+tc} {vlogic} {t0+tc+hold} {vlogic} {t0+2*tc+hold} 0
+ {t0+2*tc+hold+off} 0 {t0+3*tc+hold+off} {vlogic})
Rlong long_src vddl_long 10
Xlong vddl_long vss rst_long por
Clong rst_long vss 20f

.control
set num_threads=1

* One transient a ramp rate, each with a step limit near 1/1000 of its ramp, because
* the release level is read by interpolating vddl at the edge of rst_n. Results move
* from plot to plot as variables.
tran 1n 70u 0 1n
let threshold = v(half)[0]
meas tran short_rise1 when v(rst_short)=$&threshold rise=1
meas tran short_fall when v(rst_short)=$&threshold fall=1
meas tran short_rise2 when v(rst_short)=$&threshold rise=2
meas tran short_v1 find v(vddl_short) when v(xshort.detect)=$&threshold rise=1
meas tran short_trip when v(xshort.detect)=$&threshold rise=1
meas tran short_v2 find v(vddl_short) when v(xshort.detect)=$&threshold rise=2
set short_rise1 = $&short_rise1 short_fall = $&short_fall short_rise2 = $&short_rise2
set short_v1 = $&short_v1 short_v2 = $&short_v2 short_trip = $&short_trip

tran 10n 120u 0 10n
let threshold = v(half)[0]
meas tran medium_rise1 when v(rst_medium)=$&threshold rise=1
meas tran medium_fall when v(rst_medium)=$&threshold fall=1
meas tran medium_rise2 when v(rst_medium)=$&threshold rise=2
meas tran medium_v1 find v(vddl_medium) when v(xmedium.detect)=$&threshold rise=1
meas tran medium_trip when v(xmedium.detect)=$&threshold rise=1
meas tran medium_v2 find v(vddl_medium) when v(xmedium.detect)=$&threshold rise=2
meas tran idle_current avg i(Vmedium) from=30u to=35u
set medium_rise1 = $&medium_rise1 medium_fall = $&medium_fall medium_rise2 = $&medium_rise2
set medium_v1 = $&medium_v1 medium_v2 = $&medium_v2 medium_trip = $&medium_trip idle_current = $&idle_current

tran 1u 3.1m 0 1u
let threshold = v(half)[0]
meas tran long_rise1 when v(rst_long)=$&threshold rise=1
meas tran long_fall when v(rst_long)=$&threshold fall=1
meas tran long_rise2 when v(rst_long)=$&threshold rise=2
meas tran long_v1 find v(vddl_long) when v(xlong.detect)=$&threshold rise=1
meas tran long_trip when v(xlong.detect)=$&threshold rise=1
meas tran long_v2 find v(vddl_long) when v(xlong.detect)=$&threshold rise=2
meas tran long_assert find v(vddl_long) when v(xlong.detect)=$&threshold fall=1

* reset must assert on the fall and release only on the second ramp
let short_start2 = 5u + 2*1u + 20u + 20u
let medium_start2 = 5u + 2*10u + 20u + 20u
let long_start2 = 5u + 2*1m + 20u + 20u
let short_rearm = ($short_fall gt $short_rise1) & ($short_fall lt short_start2) & ($short_rise2 gt short_start2)
let medium_rearm = ($medium_fall gt $medium_rise1) & ($medium_fall lt medium_start2) & ($medium_rise2 gt medium_start2)
let long_rearm = (long_fall gt long_rise1) & (long_fall lt long_start2) & (long_rise2 gt long_start2)
let rearm_ok = short_rearm & medium_rearm & long_rearm

let levels = vector(6)
let levels[0] = $short_v1
let levels[1] = $short_v2
let levels[2] = $medium_v1
let levels[3] = $medium_v2
let levels[4] = long_v1
let levels[5] = long_v2
let release_low_v = minimum(levels)
let release_high_v = maximum(levels)
let hysteresis_mv = 1e3 * (long_v1 - long_assert)
let idle_ua = -1e6 * $idle_current

* delay from the level trip to the release of rst_n, shortest of the three ramps
let delays = vector(3)
let delays[0] = $short_rise1 - $short_trip
let delays[1] = $medium_rise1 - $medium_trip
let delays[2] = long_rise1 - long_trip
let release_delay_us = 1e6 * minimum(delays)
echo "release_low_v = $&release_low_v"
echo "release_high_v = $&release_high_v"
echo "rearm_ok = $&rearm_ok"
echo "hysteresis_mv = $&hysteresis_mv"
echo "idle_ua = $&idle_ua"
echo "release_delay_us = $&release_delay_us"
.endc
.end
