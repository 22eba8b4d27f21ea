Newslew bias generator start-up on a 10 us and a 1 ms VIN ramp
* Two copies of bias_gen, each with its own 1 ohm source and its real consumers: the error
* amplifier (ib_amp, ib_dac), the dynamic biaser (ib_dyn) and, behind the amplifier's dac_ref,
* the trim DAC. The amplifier sits in calibration with both inputs on 1.2 V, as at start-up.
* Settling runs from the source's own 2.3 V instant (2.3/vdd of the ramp) to the last point at
* which the ib_amp current lies outside a +-5% band around its DC value at the final VIN. The DC
* value is the 10 us copy's current at the end of the run, 1 ms after its ramp ended, and both
* copies must end inside the band. A current already settled at the 2.3 V instant counts as 0 us.

* logic rail for the DAC's switches, code 10000
Vddl vddl 0 {vlogic}

* 10 us ramp
Vfast srcf 0 pwl(0 0 10u {vdd})
Rfast srcf vinf 1
Xfast vinf 0 ampf dynf dacf bias_gen
Vampf ampf ampf_d 0
Xampf reff reff gatef cal_outf fold_af fold_bf tailf sensef vinf 0 ampf_d dacf dac_reff vinf 0 error_amp
Xdynf reff reff tailf fold_af fold_bf dynf vinf 0 dynamic_bias
Xdacf fold_af fold_bf vddl 0 0 0 0 dac_reff vddl 0 trim_dac
Vreff reff_src 0 1.2
Rreff reff_src reff 1k

* 1 ms ramp
Vslow srcs 0 pwl(0 0 1m {vdd})
Rslow srcs vins 1
Xslow vins 0 amps dyns dacs bias_gen
Vamps amps amps_d 0
Xamps refs refs gates cal_outs fold_as fold_bs tails senses vins 0 amps_d dacs dac_refs vins 0 error_amp
Xdyns refs refs tails fold_as fold_bs dyns vins 0 dynamic_bias
Xdacs fold_as fold_bs vddl 0 0 0 0 dac_refs vddl 0 trim_dac
Vrefs refs_src 0 1.2
Rrefs refs_src refs 1k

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
