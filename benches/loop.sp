Newslew loop gain, broken at the amplifier's feedback input
.include ../spice/newslew.spice
.include lib/regulating.spice

vsrc vsrc 0 {vdd}
rsrc vsrc vin 0.1
iload vout 0 0

* DC closed through the inductor, AC injected at the amplifier side. At 20 mA the sense path
* closes a second loop inside the amplifier (gate, sense, adaptive bias, gate), and with its
* small asymmetries the broken loop's phase at 0.1 Hz can read 180 degrees. The low-frequency
* phase is therefore not judged, and the load steps show the closed loop settling.
lbreak fb fb_in 1g
cinj fb_in inj 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1

* no load: worst margin over every 0 dB crossing, either way
alter iload dc=0
op
ac dec 40 0.1 100meg
let loopgain = -v(fb)/v(fb_in)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
wrdata loop_0ma.dat mag phase
let freq = real(frequency)
let n = length(mag)
let i = 1
let crossings = 0
let pm = 1e9
let ugf = 0
while i < n
  let below = mag[i-1]
  let above = mag[i]
  if ((below >= 0) & (above < 0)) | ((below < 0) & (above >= 0))
    let t = below/(below - above)
    let margin = 180 + phase[i-1] + t*(phase[i] - phase[i-1])
    let margin = margin - 360*floor((margin + 180)/360)
    if margin < pm
      let pm = margin
      let ugf = exp(ln(freq[i-1]) + t*(ln(freq[i]) - ln(freq[i-1])))
    end
    let crossings = crossings + 1
  end
  let i = i + 1
end
let i = 1
while freq[i] < 100k
  let i = i + 1
end
let t = (ln(100k) - ln(freq[i-1]))/(ln(freq[i]) - ln(freq[i-1]))
let gain_100k = mag[i-1] + t*(mag[i] - mag[i-1])
* no crossing, or no loop gain at low frequency: no margin to print
let dc_gain = mag[0]
let dc_phase = phase[0]
if (crossings > 0) & (dc_gain > 20)
  echo "pm_0ma_deg = $&pm"
  echo "ugf_0ma_hz = $&ugf"
  echo "crossings_0ma = $&crossings"
  echo "gain_100k_0ma_db = $&gain_100k"
else
  echo "loop: no valid 0 dB crossing at 0 mA (crossings $&crossings, $&dc_gain dB and $&dc_phase deg at 0.1 Hz), no margin printed"
end
destroy

* 20 mA: worst margin over every 0 dB crossing, either way
alter iload dc=20m
op
ac dec 40 0.1 100meg
let loopgain = -v(fb)/v(fb_in)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
wrdata loop_20ma.dat mag phase
let freq = real(frequency)
let n = length(mag)
let i = 1
let crossings = 0
let pm = 1e9
let ugf = 0
while i < n
  let below = mag[i-1]
  let above = mag[i]
  if ((below >= 0) & (above < 0)) | ((below < 0) & (above >= 0))
    let t = below/(below - above)
    let margin = 180 + phase[i-1] + t*(phase[i] - phase[i-1])
    let margin = margin - 360*floor((margin + 180)/360)
    if margin < pm
      let pm = margin
      let ugf = exp(ln(freq[i-1]) + t*(ln(freq[i]) - ln(freq[i-1])))
    end
    let crossings = crossings + 1
  end
  let i = i + 1
end
let i = 1
while freq[i] < 100k
  let i = i + 1
end
let t = (ln(100k) - ln(freq[i-1]))/(ln(freq[i]) - ln(freq[i-1]))
let gain_100k = mag[i-1] + t*(mag[i] - mag[i-1])
* no crossing, or no loop gain at low frequency: no margin to print
let dc_gain = mag[0]
let dc_phase = phase[0]
if (crossings > 0) & (dc_gain > 20)
  echo "pm_20ma_deg = $&pm"
  echo "ugf_20ma_hz = $&ugf"
  echo "crossings_20ma = $&crossings"
  echo "gain_100k_20ma_db = $&gain_100k"
else
  echo "loop: no valid 0 dB crossing at 20 mA (crossings $&crossings, $&dc_gain dB and $&dc_phase deg at 0.1 Hz), no margin printed"
end
destroy
.endc
.end
