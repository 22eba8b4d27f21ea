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
The boost's own mismatch, not the trim. An operating point of the extracted core at VIN 3.3 V
in regulation (tt, sample 19, code 16) lands in the high state from scratch, with 50 mV across
the amplifier's inputs and `bsum` at 0.86 V. The device currents there show the balance. The
two folding boost sources (`XMBFA`, `XMBFB`, w=4 l=0.5) carried 8.9 and 7.0 uA, the tail boost
only 4.6 uA, and the pair had to steer 2.3 of its 5.5 uA to make up the difference. The small
PMOS units run near weak inversion, where their threshold mismatch is a 10 to 15% current
error (1 sigma), and at l=0.5 the NMOS sinks into `bp` (drain near VIN) passed 1.5 times the
current of the diode and of the tail sink (drain near 0.4 V). So the folding boost was twice the
tail boost and poorly matched. A DC sweep of VIN from 2.3 V showed the jump to the high state at
2.55 V, and at 3.5 V a fast step brought it back, so the state depends on history.

We measured it directly with a scratch deck that forces a boost into `bsum` (an ideal source of
2 to 20 uA) in regulation at the trimmed code, 30 samples (schematic, `build/` only). The
input difference moved by up to 66 mV at tt with the old sizes. The biaser's trip (input
difference for 1 uA of boost, `dyn_rest`) is 35 mV at slow, 40 mV at tt and 58 mV at fast, so
a shift of that size holds the boost on.

## Fix
The boost mirrors are longer: NMOS units w=4 l=1 (equal shares into the tail and into `bp`),
PMOS units w=4 l=2. The forced-boost deck then moves the input by at most 15 mV at tt and at
slow over 30 samples, well inside the trip. The cost is speed at the start of a load step, so
we measured the candidates with the load-step bench at fast on the schematic:

| boost mirrors (NMOS, PMOS) | largest boost-induced shift, tt | undershoot, fast, schematic |
| --- | --- | --- |
| 4/0.5, 4/0.5 (before) | 66 mV | 191 mV |
| 4/0.5, 4/2 | 25 mV | 196 mV |
| 4/1, 4/1 | 20 mV | 200 mV |
| 4/1, 4/2 (chosen) | 15 mV | 203 mV |
| 4/1, 4/4 | 11 mV | 214 mV |

A larger rising-side limiter (`XMLIM` w=45 and 60) gave back nothing (203.1 and 202.9 mV), so
the onset is set by the mirror nodes, not by the limit. With the chosen sizes the trim bench over
30 samples a corner (extracted core) gave no high state and no unsettled reach at tt, slow or
fast, and the worst trimmed error was 2.9, 4.3 and 3.0 mV.

Part of the remaining shift follows the code: under a full boost the tail current rises
tenfold, the DAC's correction shrinks in volts, and the pair's own threshold offset returns.
A DAC reference that follows the boost, as it already follows the adaptive bias, would remove
that part. It is not built, because it needs a new port on two drawn blocks and the trip keeps
more than 20 mV of margin without it.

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
so the state holds. The fix above keeps that offset below the trip.
