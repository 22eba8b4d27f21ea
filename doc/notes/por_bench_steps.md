# Release level misread on the 10 us ramp

## What failed
With all three ramps in one transient limited to 1 us steps, `benches/por.sp` reported a
release at 1.247 V on the 10 us ramp at the fast corner, below the 1.28 V of the 1 ms ramp.
The same ramp alone with 1 ns steps released between 1.27 and 1.28 V.

## Cause
The level is read by interpolating VDDL at the edge of `rst_n`. With steps near 1 us the
10 us ramp moves by 0.2 V a step.

## Fix
The bench runs one transient a ramp rate, with a step limit near a thousandth of the ramp
(1 ns, 10 ns and 1 us). Vectors made by `let` and `meas` belong to the plot of their own
transient, so each result is carried to the summary as a `set` variable. A measure that finds
nothing leaves its variable undefined, ngspice stops on it, and the run fails instead of
printing an old value.
