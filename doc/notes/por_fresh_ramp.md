# Power-on reset glitch on a second vddl ramp

## What failed
In `benches/blocks/por.sp` (schematic) `rst_n` rose to 0.95 V (tt) and 1.25 V (slow) on
the second vddl ramp, after vddl had been at 0 V for 20 us.

## Cause
The fall of vddl drove the sense node to -1.6 V through the 3.2 pF capacitor, and it was
still at -0.2 V when the next ramp began. Below threshold, junctions also pulled `trigger` up.

## Fix
An NMOS with gate and drain at vss clamps the sense node near -0.6 V, and 50 fF capacitors
hold `trigger` low and `trigger_b` high until the Schmitt trigger works. `rst_n` stays below
0.41 V on both ramps at every corner. With 0.2 pF the release at slow took 17 us, so the
Schmitt PMOS were widened too.

## Superseded
The high-pass detector was replaced by a level detector, see por_early_release.md.
