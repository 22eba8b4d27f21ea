# Calibration follower in a limit cycle at ss with low passives

## What failed
In two passes on the working tree (16:14 and 16:32 UTC, the second with the biaser revision
of commit 1f0df56), with the error amplifier extracted and the dynamic biaser simulated as its
schematic, `follower` at the crossing slow_passives_low (ss, VIN 3.3 V, 27 C, low R and C)
printed `follower_settle_us` = 1.50 us, the whole 1.5 us follower window, and an `eval_gain`
of 648 and then -10.8. Both come from a follower that never settles: `cal_out` swings between
1.12 and 1.25 V with a period of 0.33 us for as long as `az` is high. The small-signal margin at
the same crossing is 47.5 deg (`follower_pm_deg`).

At commit 1f0df56, with both blocks extracted, the same crossing settles in 0.69 us with an
`eval_gain` of 17.1, and with every block as its schematic (`--schematic`) in 0.46 us. The
cycle therefore hangs on the parasitics, and the margin against it is thin. At all four
crossings the extracted core still settles later than the `follower_settling` row's 0.5 us
(0.64 to 0.97 us at 1f0df56). That row is already open at the slow corner (0.557 us).

## Cause
The dynamic biaser fires on every swing. At code 00000 the follower balances with `inn` about
30 mV below `inp` (1.170 V against VREF), and at this crossing the biaser's trip is only 43 mV
(`dyn_rest`, 1 uA of boost). The follower overshoots by more than the 13 mV between the two,
the sense drain `d1` falls (to 1.3 to 2.3 V), the falling-side boost comes on (`bsum` up to
0.96 V), the extra tail and folding current throws `cal_out` past VREF, and the cycle repeats.

A transient of the bench's transient copy at slow_passives_low, on the working tree at 16:33
UTC (schematic biaser of 1f0df56) with `az` held high for 4 us, beside a copy whose biaser has
`ib_dyn` on ground (no boost):

| time after az rises | cal_out, with the biaser | bsum | cal_out, biaser off |
| --- | --- | --- | --- |
| 0.5 us | 1.238 V | 0.58 V | 0.695 V |
| 1.0 us | 1.163 V | 0 V | 1.165 V |
| 1.5 us | 1.244 V | 0.43 V | 1.170 V |
| 2.0 us | 1.159 V | 0 V | 1.170 V |
| 2.5 us | 1.244 V | 0.33 V | 1.170 V |
| 3.5 us | 1.243 V | 0.24 V | 1.170 V |
| 4.0 us | 1.154 V | 0 V | 1.170 V |

Without the boost the follower slews at about 1 V/us, overshoots its balance by 9 mV and stays
within 1 mV of it from 1.30 us after `az` rises. With the boost it arrives faster and never
stops. A search that starts evaluate anywhere in this cycle holds up to 75 mV of error on
`cal_out`, far more than one trim step.

## Proposed fix
Two ways are open. The working tree at 17:10 UTC already holds the first one, uncommitted, in
`spice/bias_gen.spice` (XOFF shorts `ib_dyn` while `cal` is high). It has not been run here.

1. Hold the biaser off while `cal` is high, for example a switch gated by `calb` between
   bias_gen's `ib_dyn` output and the biaser. The no-boost copy above settles, but it needs
   1.30 us from a rail, so the `follower_settling` row (0.5 us) would need a new limit with
   its reason. At slow_passives_low the 1.5 us follower phase still holds it, with little to
   spare, but not at fast_passives_high. A crossing pass on the working tree at 16:45 UTC, which already
   had XOFF (schematic biaser, with other edits in progress), gave `follower_settle_us` of
   1.25 to 1.50 us at the four crossings. At fast_passives_high `cal_out` was still slewing
   when `az` fell (1.160 V at 2.5 us, against a balance near 1.169 V), and `eval_gain` read
   8.24 against the row's 10. This way therefore also needs a faster follower slew, or a
   longer follower phase in the logic.
2. Keep the boost in calibration but put its trip further from the follower's balance, or
   give it hysteresis, so that a small overshoot near balance cannot fire it. The trip must
   clear the DAC's reach plus the follower's overshoot at every crossing, which at
   slow_passives_low means well above 43 mV.

Either must be checked with `follower`, `amp_follower`, `loadstep` and `trim` at the corners
and the four crossings.

## Re-run after the biaser's mirror change
The boost mirrors were lengthened afterwards (NMOS 4/1, PMOS 4/2 units, `trim_biaser_latch.md`)
and cal_out's load was split (`evaluate_gain_split_load.md`). On the working tree of 25 December
2026, `signoff sim crossings/newslew.toml follower --corner
slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high` (extracted core) settled at
every crossing: at slow_passives_low cal_out stays within 1 mV from 1.13 us after az rises and
moves 1.6 mV peak to peak over the last 0.5 us of the follower phase, with an evaluate gain of
21.9 and a phase margin of 47.3 deg. The settling times (0.72 to 1.13 us) are still above the
`follower_settling` row's 0.5 us, as at the sign-off corners.

## Pass of 25 December 2026
The crossing pass on an export of commit f30efd0 (`doc/crossings.md`, extracted core) gave the
figures of the re-run above: `follower_settle_us` 0.894, 0.719, 1.135 and 0.918 us at
slow_cold_high, fast_hot_low, slow_passives_low and fast_passives_high, an evaluate gain of
13.9 to 21.9 and a phase margin of 47.3 to 57.5 deg. `cal_out` moved by 0.7 to 1.6 mV peak to
peak over the last 0.5 us of the follower phase, so no crossing showed the cycle. At
slow_passives_low the follower overshoots by 44 mV and rings for about 0.7 us, and its last
1.5 mV then move in time with a ring of about 4 mV on the trim DAC's gate line that the slew
starts (`build/h4/manual/follower_spl`, the run's deck with inner nodes saved). That part was not
followed further.
