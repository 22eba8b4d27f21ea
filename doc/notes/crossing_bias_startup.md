# Bias start-up slow on a fast ramp to 5.5 V at ss and -20 C

## What failed
`biasstart` at the crossing slow_cold_high (ss, VIN 5.5 V, -20 C, high R and C) printed
`settle_us` = 5.83 us against the `bias_startup` row's 3 us, at commit 1f0df56 and in every
earlier pass. The 1 ms ramp settled at once (0 us). The 10 us ramp did not: `ib_amp` stayed
outside its 5% band from the 2.3 V instant (4.2 us) until the ramp ended at 10 us. The other
three crossings printed 0 us. The bench simulates the drawn error amplifier, trim DAC and
dynamic biaser extracted, and bias_gen as its schematic. The transient below ran on the
working tree at about 16:32 UTC, whose bias_gen was that of 1f0df56.

## Cause
The start-up kick stays on for the whole ramp. The start node sits on a 0.15 pF gate capacitor
(XCS) and is lifted to VIN by a single 0.1 uA unit (XS1) once the core runs. At ss and -20 C
that unit gives about 77 nA, so the start node slews at about 0.5 V/us. The 10 us ramp to
5.5 V rises at 0.55 V/us, so the start node falls behind VIN instead of catching up, and XK1
and XK2 keep pushing current into `ngate` and `ncas` until the ramp stops.

A transient of the bench's 10 us copy at slow_cold_high shows it:

| time | VIN - start | ib_amp, one XS1 unit | ib_amp, three XS1 units |
| --- | --- | --- | --- |
| 4.2 us (VIN 2.3 V) | 1.05 V | 0.838 uA | 0.785 uA |
| 7 us | 1.01 V | 0.818 uA | 0.796 uA |
| 10 us (ramp ends) | 1.00 V | 0.817 uA | 0.798 uA |
| 12 us | 0.04 V | 0.763 uA | 0.767 uA |
| final | 0 V | 0.767 uA | 0.767 uA |

The band is 0.729 to 0.806 uA. With one unit the current is 6.5 to 9% high through the ramp.
At the slow corner the 10 us ramp ends at 2.3 V, at the 2.3 V instant itself, which is why the
sign-off corners never showed this. At ff and 85 C the core runs at 1.34 uA (`bias_gen_block`
at fast_hot_low), and the fast corner's ramp to 5.5 V reads 0 us in the README.

## Proposed fix
The working tree at 17:10 UTC already holds this change, uncommitted, and it has not been run
here as it stands there. Three XS1 units in parallel (each w=2 l=4, as the existing one) in `spice/bias_gen.spice`. In
the transient above the start node then stays within 20 mV of VIN through the ramp and
`ib_amp` stays inside the band from the 2.3 V instant, so `settle_us` would read 0 us. The
margin is thin (4% against 5%), because the remaining error is the ramp's own displacement
current. The change adds no idle current once the start node has reached VIN. Only this one
transient at slow_cold_high has been run with it. `biasstart` and `bias_gen_block` must be run
again at the three corners and the four crossings, and `ratings` at every corner.

## Pass of 25 December 2026
`spice/bias_gen.spice` has carried the three XS1 units (XS1, XS1B, XS1C) since commit f4a47f7.
In the crossing pass on an export of commit f30efd0 (`doc/crossings.md`), `biasstart`
(extracted error_amp, trim_dac and dynamic_bias, bias_gen as its schematic) read `settle_us` =
0 us on both ramps at all four crossings, so the miss at slow_cold_high is gone.
`bias_gen_block` gave the same currents as before the change (ib_amp 0.767 uA and 2.19 uA of
supply at slow_cold_high). `ratings` was not run in that pass.
