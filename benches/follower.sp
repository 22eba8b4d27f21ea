Newslew calibration follower: loop gain of the follower phase, its settling and the evaluate gain
.include lib/calibrating.spice

vsrc vsrc 0 {vdd}
rsrc vsrc vin 0.1
vddl vddl 0 {vlogic}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k

* VIN-level controls: calibrating; az (follower) from 1 us to 2.5 us on the transient copy
rcal vin cal 1k
rcalb 0 calb 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
raz_ac vin az_ac 1k
razb_ac 0 azb_ac 1k
vaz az_src 0 pulse(0 {vdd} 1u 5n 5n 1.5u 10u)
vazb azb_src 0 pulse({vdd} 0 1u 5n 5n 1.5u 10u)
raz az_src az 1k
razb azb_src azb 1k

* loop gain copy: follower closed at DC through the inductor, broken for AC
xloop vin 0 vref vddl cal_amp cal_sw cal calb az_ac azb_ac trim4 trim3 trim2 trim1 trim0 calibrating
lbreak cal_amp cal_sw 1g
cinj cal_sw inj 1
vinj inj 0 dc 0 ac 1

* transient copy: code 00000 puts the offset near the bottom of the trim range
xtran vin 0 vref vddl cal_out cal_out cal calb az azb trim4 trim3 trim2 trim1 trim0 calibrating

* the idle comparators' SR latches would otherwise start metastable and crawl apart
.nodeset v(xloop.xcmp.q)=0 v(xloop.xcmp.q_b)={vlogic} v(xtran.xcmp.q)=0 v(xtran.xcmp.q_b)={vlogic}

.control
set num_threads=1
op
ac dec 40 1k 1g
let loopgain = -v(cal_amp)/v(cal_sw)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
let freq = real(frequency)

* worst margin over every 0 dB crossing, either way, wrapped to +-180 degrees
let n = length(mag)
let i = 1
let crossings = 0
let follower_pm_deg = 1e9
while i < n
  let below = mag[i-1]
  let above = mag[i]
  if ((below >= 0) & (above < 0)) | ((below < 0) & (above >= 0))
    let t = below/(below - above)
    let margin = 180 + phase[i-1] + t*(phase[i] - phase[i-1])
    let margin = margin - 360*floor((margin + 180)/360)
    if margin < follower_pm_deg
      let follower_pm_deg = margin
      let follower_ugf_hz = exp(ln(freq[i-1]) + t*(ln(freq[i]) - ln(freq[i-1])))
    end
    let crossings = crossings + 1
  end
  let i = i + 1
end

* a follower is negative feedback with gain at low frequency: otherwise no margin is printed
let dc_gain = mag[0]
let dc_phase = phase[0]
if (crossings > 0) & (dc_gain > 20) & (abs(dc_phase) < 90)
  print follower_pm_deg
  print follower_ugf_hz
  print crossings
else
  echo "follower: no valid 0 dB crossing ($&crossings crossings, $&dc_gain dB and $&dc_phase deg at 1 kHz), no margin printed"
end

tran 1n 3.5u
meas tran follower_end find v(cal_out) at=2.5u
meas tran evaluate_end find v(cal_out) at=3.5u
meas tran reference find v(vref) at=2.5u
let eval_gain = (evaluate_end - reference)/(follower_end - reference)
print eval_gain
wrdata follower.dat v(cal_out)
.endc
.end
