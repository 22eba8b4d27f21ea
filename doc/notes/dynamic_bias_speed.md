# Dynamic biaser acted late in the load step

## What failed
On the 0.5 to 20 mA step the boost rose about 50 ns after the edge began at the fast corner,
after most of the dip (undershoot 217 mV at tt, 236 mV at fast, schematic). The amplifier's
input difference had passed -190 mV by then.

## Cause
The sense pair ran on 1 uA, and its drain had to fall about 1 V before the boost switch (XM6,
XM7) turned on. Near the trip only a small part of the tail current was left to discharge the
drain, and the l=4 triode loads put half their channel capacitance on it. A DC sweep showed
the boost reaching 5 uA only at 76 mV of input difference at fast.

## Fix
The sense tail is now 3 uA (six 0.5 uA units), the loads are two 1 uA units a side of w=1
l=4, which keeps the triode channel on the drain small, and the boost mirrors run at minimum
length. The loads still saturate at 2/3 of the tail. The two limiters hang on the loads'
reference, so besides its 0.5 uA input the biaser draws 4.0 uA from VIN at rest (tt) instead
of 1.6 uA.

Results of the whole circuit on the same tree (amplifier and DAC extracted, the rest
schematic), with the biaser as schematic and as extracted from its layout:

| corner | undershoot, old biaser | new, schematic | new, extracted |
| --- | --- | --- | --- |
| tt | 239 mV | 189 mV | 222 mV |
| slow | 230 mV | 189 mV | 227 mV |
| fast | 260 mV | 195 mV | 223 mV |

The layout adds 13 to 17 fF of wiring to the sense drains, which costs about 30 mV. The
stretch row (150 mV) is not reached.

## Failures met on the way

Scaled devices do not scale. A load of w=10 against a reference of w=2 passed 3.85 times the
reference current instead of 5, because the kit bins its models by width. The loads then
saturated below half the tail and the boost was fully on at rest. Every ratio is now a count of
identical units.

A lower trip turned the biaser on in calibration. With the loads at 3/5 of the tail the trip
fell near 20 mV, but the calibration follower at code 00000 balances with 23 to 27 mV across
the inputs at the slow corner, so the boost stayed on there and the follower's phase margin
collapsed. The trip has to stay above the trim DAC's reach, so the ratio is back at 2/3 and the
speed comes from current and capacitance alone.

Short PMOS loads (w=2 l=1) matched poorly. Their threshold mismatch moved the load-to-tail
ratio by several percent, the trip at slow spread from 4 to 36 mV over 30 samples, and in 3 of
them the boost was on at rest. Long, narrow units run at a higher overdrive, so the same
threshold mismatch is a smaller current error.

A full boost on the falling step made the settling worse. It turned the pass device off past
its final point, VOUT then undershot by 15 to 27 mV, and at 0.5 mA the loop took more than
2 us to come back (settle_fall 2.0 to 2.25 us). The falling-step switch (XM6) now has its own
limiter near 10 uA.

A quiescent budget was crossed. A 4.5 uA tail brought the whole circuit to 41.4 uA at tt, past
the 40 uA stretch row that it met before, for 8 mV less undershoot. The tail is 3 uA and the
whole circuit draws 39.4 uA.

A failed operating point must stop `dyn_rest`. `optran 0 0 0 ...` does the opposite of what it
suggests: it turns off Newton, gmin and source stepping and keeps the transient fallback, which
gave 13 uA of false boost at fast. The bench uses `optran 1 1 1 0 10u 0`, whose zero step turns
the transient fallback off, so a failed point leaves no vectors and the run ends in error.

The trip figure of `dyn_rest` is the input difference where the boost reaches 1 uA. At 5 uA
the measure found nothing on the falling side at slow, where that side is limited to 4 or 5 uA.

## Layout
The script deletes any `dynamic_bias.mag` in its folder before `load -force`, because Magic
loads an existing file and the second run drew every device twice. With only one gate contact
the generator centres the cell and not the diffusion, so each device is placed by its
diffusion's centre. The DRC fixes were square metal pads under every via, metal2 tracks as
wide as the via pads (a narrower track left notches), metal3 trunks long enough for the
minimum area, taps inside the long rows for the 15 um latch-up rule, and the n-well drawn
0.5 um around every PMOS row.
