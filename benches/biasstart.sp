Newslew bias generator start-up on a 10 us and a 1 ms VIN ramp
* Two copies of bias_gen, each with its own 1 ohm source and the consumers' diode loads.
* Settling runs from the source's own 2.3 V instant (2.3/vdd of the ramp) to the last point at
* which the ib_amp current lies outside a +-5% band around its DC value at the final VIN. The DC
* value is the 10 us copy's current at the end of the run, 1 ms after its ramp ended, and both
* copies must end inside the band. A current already settled at the 2.3 V instant counts as 0 us.

* 10 us ramp
Vfast srcf 0 pwl(0 0 10u {vdd})
Rfast srcf vinf 1
Xfast vinf 0 ampf dynf dacf bias_gen
Vampf ampf ampf_d 0
XDAF ampf_d ampf_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDF dynf dynf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCF dacf dacf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwaf ampf 0 20f
Cwdf dynf 0 20f
Cwcf dacf 0 20f

* 1 ms ramp
Vslow srcs 0 pwl(0 0 1m {vdd})
Rslow srcs vins 1
Xslow vins 0 amps dyns dacs bias_gen
Vamps amps amps_d 0
XDAS amps_d amps_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDS dyns dyns 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCS dacs dacs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwas amps 0 20f
Cwds dyns 0 20f
Cwcs dacs 0 20f

.control
set num_threads=1
save i(vampf) i(vamps) v(srcf)
tran 10n 1.01m 0 50n

meas tran iamp_dc find i(vampf) at=1.01m
meas tran vdd_final find v(srcf) at=1.01m
let band = 0.05 * iamp_dc
let error_fast = abs(i(vampf) - iamp_dc) / band
let error_slow = abs(i(vamps) - iamp_dc) / band
let start_fast = 2.3 / vdd_final * 10u
let start_slow = 2.3 / vdd_final * 1m

* settling ends after the last point outside the band, and the last point must be inside it
let t = time
let n = length(t)
let last_fast = 0
let last_slow = 0
let k = 0
while k < n
  if error_fast[k] > 1
    let last_fast = t[k]
  end
  if error_slow[k] > 1
    let last_slow = t[k]
  end
  let k = k + 1
end
let end_fast = error_fast[n-1]
let end_slow = error_slow[n-1]
let settle_10us_us = 1e6 * (last_fast - start_fast)
let settle_1ms_us = 1e6 * (last_slow - start_slow)
if settle_10us_us < 0
  let settle_10us_us = 0
end
if settle_1ms_us < 0
  let settle_1ms_us = 0
end
let settle_us = settle_10us_us
if settle_1ms_us > settle_us
  let settle_us = settle_1ms_us
end
let iamp_dc_ua = 1e6 * iamp_dc
echo "iamp_dc_ua = $&iamp_dc_ua"
echo "settle_10us_us = $&settle_10us_us"
echo "settle_1ms_us = $&settle_1ms_us"
if (end_fast < 1) & (end_slow < 1)
  echo "settle_us = $&settle_us"
else
  echo "biasstart: a current ends outside its band ($&end_fast and $&end_slow bands off), no settling printed"
end
.endc
.end
