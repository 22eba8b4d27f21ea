por: rising and falling trip on a slow vddl triangle, rst_n at low vddl, idle current

Vss vss 0 0
Vhalf half 0 {vlogic/2}

* 200 us up, 20 us at the rail, 200 us down
Vddl source 0 PWL(0 0 200u {vlogic} 220u {vlogic} 420u 0)
Rddl source vddl 10

Xdut vddl vss rst_n por
Cload rst_n vss 20f

.control
set num_threads=1
tran 100n 420u 0 100n
let threshold = v(half)[0]
meas tran rise_trip find v(vddl) when v(rst_n)=$&threshold rise=1
meas tran fall_trip find v(vddl) when v(rst_n)=$&threshold fall=1
meas tran low_end when v(vddl)=1.2 rise=1
meas tran reset_peak max v(rst_n) from=0 to=$&low_end
meas tran idle_current avg i(Vddl) from=205u to=220u
let hysteresis_mv = 1e3 * (rise_trip - fall_trip)
let idle_ua = -1e6 * idle_current
echo "rise_trip_v = $&rise_trip"
echo "fall_trip_v = $&fall_trip"
echo "hysteresis_mv = $&hysteresis_mv"
echo "reset_peak_v = $&reset_peak"
echo "idle_ua = $&idle_ua"
.endc
.end
