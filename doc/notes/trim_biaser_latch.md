# Dynamic biaser latches on, in regulation and in the follower

## What was seen

All runs are schematic, with `spice/` as of this note, from the trim bench's search deck.

| case | what happened |
| --- | --- |
| tt, seed 2, code 16, VIN 3.3 V, operating point from scratch | VOUT 1.8217 V, stable over a 30 us transient. A transient from the regulating point at 2.3 V settled at 1.8026 V. |
| tt, seed 1, code 16, calibration, operating point from scratch | follower offset -31.2 mV with `xdyn.bsum` at 0.88 V. A power-up from VIN 0 V settled at +0.66 mV with `bsum` near 0. |
| tt, seed 1, trimmed, VIN stepped from 2.3 to 3.3 V at 1 V/us | VOUT 54 mV high from then on, 52 mV at 5.5 V. At 0.25 V/us the same sample stayed within 5.5 mV. |
| tt, seed 1, code 0, power-up from 0 V | the follower oscillates with a 19 us period, `cal_out` swinging from -78 to +27 mV about VREF while `bsum` switches between 0 and 1 V |
| tt and slow, seeds 1 and 3, code 0 | the follower still moves by 6 to 77 mV over 1 us, two of the four at an offset of the wrong sign (+25 and +27 mV) |
| tt, VIN ramp from 3.3 to 5.5 V at 0.25 V/us | VOUT rises to 1.877 V during the ramp and takes about 2 us to come back |

In the first case the states differ mainly in the biaser: `bsum` 0.85 V against 0, `d1` 2.22 V
against 2.92 V, with 14.6 mV between the amplifier's inputs against 1.9 mV.

## Cause

Once the biaser is on, its boost current into the tail and the folding sources is not matched
to the trim, and the balance it sets holds more than its trip voltage across the inputs. In
regulation this is a second stable state with VOUT about 20 mV high. In the follower, where
the input difference is the follower offset itself, the ends of the DAC (about 22 to 31 mV)
lie beyond the trip (about 20 mV), and the follower either stays there or oscillates.

## What it means

A load step or a fast line step can leave the regulator in the high state, and a search
trial far from balance can trip the biaser during calibration. This is open with the owners
of `dynamic_bias` and `error_amp`. The trim bench reaches every point the way the chip would
and reports an end of the DAC that does not settle in `reach_unsettled`.

## In the full run
`signoff run signoff/newslew.toml` on a clean clone (extracted error_amp, dynamic_bias and
trim_dac, 30 samples a corner) showed both states. In three samples (tt 19, slow 19 and 28) the
search was right and VOUT was within 0.8 mV at 2.3 V, but after the bench's VIN ramp to 3.3 or
5.5 V it stayed 60 to 82 mV high, untrimmed the same, which is the biaser's high state in
regulation. In two samples (tt 4, fast 4) the follower offset at code 16 was +34 mV, beyond the
biaser's trip, and the DAC no longer moved the follower, so the bench gave no figure. The boost's
own mismatch into the tail and the folding sources sets an input offset larger than the trip,
so the state holds. The fix must keep that offset below the trip in every sample (a smaller or
better matched boost, a higher trip, or a boost that decays) and is not built yet; the rows
trim_error and evaluate_gain_mismatch stand in signoff/pending.
