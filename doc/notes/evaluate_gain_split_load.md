# Evaluate gain below 10 in half the mismatch samples at slow

## What failed
`evaluate_gain_mismatch` (trim bench, 30 samples a corner, extracted core) read 7.56 at slow
in the worst sample, and 15 of the 30 slow samples were below 10. The nominal `evaluate_gain`
of the follower bench was 10.07 at slow.

## Cause
Two things, one on top of the other.

The evaluate phase integrates the amplifier's output current on cal_out, so its gain is about
1 + gm T / C with T the 1 us window. C was XCCAL's 0.55 pF, sized for the follower's phase
margin. The follower needs that load and the evaluate phase does not want it.

The samples also split by sign. Those whose follower offset was positive read 7.5 to 9.5, those
with a negative one 9.5 to 13.8. Two codes either side of balance in one deck (slow, nominal)
showed a step of -25 mV on cal_out within 30 ns of az falling, the same at both codes, so the
bench read it as gain on one side and lost it on the other. XM8 in input_switch, the 8/0.5 um
follower switch on the cal_out side, leaves its channel and overlap charge there as az falls.

## Fix
1. XCCAL is 0.29 pF, and a new cell `follower_load` adds 0.26 pF through a bottom-plate switch
   on az, so cal_out carries 0.55 pF while the follower settles and about 0.3 pF while it
   integrates. The comparator's reference capacitor XCK follows XCCAL to 0.29 pF, the load
   cal_out has at the strobe. The amp_follower bench of the error amplifier alone carries the
   same capacitor with its switch closed.
2. A dummy XM8D (8/0.5 um, both ends on cal_out, gate on azb) takes the charge back. The step
   at az falling went from -25 to +0.4 mV at slow, -27 to -0.6 mV at tt and -37 to +14 mV at
   fast. A 4 um dummy left -12 mV at slow and a 7 um one -7 mV at tt.

The follower's phase margin did not move (53.3, 51.4 and 49.5 deg at slow, tt and fast, against
52.9, 51.3 and 49.5 before, extracted core).

With both, on the working tree of 25 December 2026 (extracted core):
`signoff sim signoff/newslew.toml follower --corner slow,tt,fast` gave an evaluate gain of
14.1, 17.7 and 18.3, and `signoff sim signoff/newslew.toml trim --corner slow,tt,fast` gave
11.5 to 25.7 over the 90 samples (lowest at slow, sample 1) and a trimmed error of 3.6 mV at
most. The comparator's own offset in the trim bench moved from a mean of about +2 mV to about
+7 mV (sigma 2 mV at each corner), because its kickback now lands on 0.29 pF. The evaluate
gain divides it, so it reaches the amplifier's input as 0.5 mV.
