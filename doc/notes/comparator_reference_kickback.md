# Trim comparator read the kickback on cal_out as an offset

## What failed
The trim bench, with the comparator's inputs on their real sources (cal_out from the amplifier
into 0.55 pF, the reference on VREF through 1 kohm), found a comparator offset of +20 to
+31 mV over nine samples, against -17 to 0 mV with 1 kohm at both inputs (schematic). Divided
by the evaluate gain this moved the trim by 2 to 6 mV at VOUT, always to the low side.

## Cause
At the strobe the input pair's drains fall and pull both gates down through their overlap
capacitance. VREF recovers within a nanosecond through its source, while cal_out keeps the
kick through the decision, so the comparator decides on a lowered cal_out.

## Fix
The comparator's reference input now comes from VREF through 100 kohm with 0.55 pF to ground
(`cmp_ref` in input_switch), the same capacitance as cal_out, so the kick is common to both
inputs. The RC settles in about 0.3 us, well inside the 2 us between strobes. With this and
the DAC's gate-line follower the whole circuit ended its search at code 18 at tt (VOUT 2.5 mV
off) and code 23 at slow (1.0 mV off), extracted amplifier and DAC, no mismatch.
