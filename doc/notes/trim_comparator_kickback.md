# Trim comparator offset with its real source impedance

## What was seen

The trim bench now measures the comparator as it sits on the chip: `inp` on `cal_out`, which
the amplifier drives from a high impedance into the 0.55 pF of XCCAL, `inn` on VREF through
1 kohm, and the strobe through the logic's `comp_clk` buffer. Its offset came out between
+20.8 and +30.7 mV over nine samples. With 1 kohm at `inp` as well, the same samples gave
-17.2 to +0.1 mV (schematic, seeds 1 to 3, bench `trim`):

| corner | sample | offset, real source (mV) | offset, 1 kohm at both inputs (mV) |
| --- | --- | --- | --- |
| tt | 1 | 24.3 | -9.9 |
| tt | 2 | 27.2 | -6.8 |
| tt | 3 | 28.5 | -5.5 |
| slow | 1 | 26.5 | -4.2 |
| slow | 2 | 29.5 | -1.0 |
| slow | 3 | 30.7 | 0.1 |
| fast | 1 | 20.8 | -17.2 |
| fast | 2 | 23.7 | -14.0 |
| fast | 3 | 25.0 | -12.8 |

## Cause

At the strobe the input pair's drains fall and pull both gates down through their overlap
capacitance. VREF recovers through 1 kohm within a fraction of a nanosecond, while `cal_out`
holds its kick for the whole decision, so `inp` must start about 25 mV higher.

## What it means

Divided by each sample's evaluate gain (7.3 to 14.9), the kick moves the trim by 1.4 to
3.8 mV at the input, 2.1 to 5.8 mV at VOUT, against 1.1 mV in the trim budget. It is systematic, so the trimmed
errors all come out negative (-0.2 to -8.6 mV over the nine samples). Equal impedances at
both inputs (the same capacitance on the VREF side) or a comparator with less kickback would
remove most of it. The top level now gives the reference input 100 kohm and the same
0.55 pF (`cmp_ref` in `input_switch`), and the bench copies that network from the input
switch into its comparator deck. The same nine seeds then gave -2.6 to +2.5 mV.

An earlier version of the comparator deck put the UVLO comparator's `inn` on the same VREF
node, with its `inp` at VDDL. Its kick on VREF moved the offset to between -33 and 0 mV. On
the chip that comparator's reference sits behind 82 kohm and its own capacitors, so the
bench now gives it inputs of its own.
