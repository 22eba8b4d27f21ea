Newslew error amplifier as the calibration follower: loop gain with cal_out on inn

* supply and reference
vsrc vsrc 0 {vdd}
rsrc vsrc vin 0.1
vrefsrc vrefsrc 0 1.2
rref vrefsrc inp 1k

* calibrating: main output off, pass gate pulled to VIN
rcal vin cal 1k
rcalb 0 calb 1k

* bias currents into the diode inputs
iamp vin ib_amp dc 1u
ramp vin ib_amp 1g
idac vin ib_dac dc 0.1u
rdac vin ib_dac 10g

xamp inp inn gate cal_out fold_a fold_b tail sense cal calb ib_amp ib_dac dac_ref vin 0 error_amp

* follower closed at DC through the inductor, broken for AC at inn
lbreak cal_out inn 1g
cinj inn inj 1
vinj inj 0 dc 0 ac 1

* pass device off: its gate capacitance only, sense on its own diode
cgate gate vin 5p

* DAC at mid-scale: its 13-unit reference diode, and its 31 units split evenly between the
* folding nodes (16 and 15 at code 10000) as two equal sinks. Each sink reaches its node
* through one closed steering switch, so the node sees a switch drain as in the DAC.
vddl vddl 0 {vlogic}
rsteer vddl steer 1k
xdref dac_ref dac_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=78 l=8 ad=22.62 as=22.62 pd=156.58 ps=156.58
xsinka sink_a dac_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=93 l=8 ad=26.97 as=26.97 pd=186.58 ps=186.58
xsinkb sink_b dac_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=93 l=8 ad=26.97 as=26.97 pd=186.58 ps=186.58
xsteera fold_a steer sink_a 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerb fold_b steer sink_b 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator input, and follower_load's capacitor with its bottom plate switched to ground
ccmp cal_out 0 0.1p
xcf cal_out fl_bottom sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xmf fl_bottom vin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let cal_out_v = v(cal_out)
print cal_out_v
set follows = 0
if abs(cal_out_v - 1.2) < 0.1
  set follows = 1
end
ac dec 40 1 1g
let loopgain = -v(cal_out)/v(inn)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
let freq = real(frequency)

* worst margin over every 0 dB crossing, in either direction
let n = length(mag)
let i = 1
let crossings = 0
let pm_deg = 1e9
let ugf_hz = 0
while i < n
  let below = mag[i-1]
  let above = mag[i]
  if ((below >= 0) & (above < 0)) | ((below < 0) & (above >= 0))
    let t = below/(below - above)
    let phase_x = phase[i-1] + t*(phase[i] - phase[i-1])
    let margin = 180 + phase_x
    if margin < pm_deg
      let pm_deg = margin
      let ugf_hz = exp(ln(freq[i-1]) + t*(ln(freq[i]) - ln(freq[i-1])))
    end
    let crossings = crossings + 1
  end
  let i = i + 1
end

* a loop that is not a follower at low frequency has no margin to print
let dc_gain_db = mag[0]
let dc_phase_deg = phase[0]
print dc_gain_db
if (crossings > 0) & (dc_gain_db > 20) & (abs(dc_phase_deg) < 90) & ($follows = 1)
  print pm_deg
  print ugf_hz
  print crossings
else
  echo "amp_follower: no valid 0 dB crossing, no margin printed"
end
.endc
.end
