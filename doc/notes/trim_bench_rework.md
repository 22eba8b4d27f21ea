# Trim bench: two sessions, one continuous transient

## Design

`benches/trim.tcl` runs two ngspice sessions a mismatch sample.

The comparator deck holds the comparator alone, placed first so that it draws the same
mismatch as the trim comparator of the second deck (the input pair's `delvto` is the same in
both decks, tt sample 1). Its `inp` sees `cal_out` as it is while evaluating (1 Mohm and the
0.55 pF of XCCAL), `inn` sees what the top level gives it (VREF through 1 kohm, then the
network that the input switch puts on `cmp_ref`), and the strobe comes through a copy of the
logic's `comp_clk` buffer, which also drives a second comparator standing for the UVLO one,
on inputs of its own. Twelve 40 ns transients at reltol 1e-5 bisect the offset, as
trim_reltol.md and comparator_reltol.md ask.

The search deck holds `newslew_analog` without the UVLO divider and the UVLO comparator. The
bench builds it from `spice/newslew.spice` each run, so a changed port list follows by itself.
Everything in it is one transient that the control block stops, alters and resumes. The only
operating point is the first one, with VIN at 0 V. From there the transient does what the
chip does:

| step | what happens | settled when |
| --- | --- | --- |
| power-up | VIN 0 to 2.15 V in 4 us, code 16, follower | 45 us, drift under 20 uV in 5 us |
| slope | code 20 | 1.5 us, drift under 20 uV in 0.5 us |
| gain | code with about 5 mV of follower offset, then az low for 1 us | as above |
| search | five trials, each decided by gain x follower offset against the comparator offset | as above |
| trimmed regulation | cal low with VIN going to 2.3 V, then 3.3 and 5.5 V at 0.5 V/us | 6 us after the ramp (20 us after the start-up), drift under 50 uV in 2 us |
| second power-up | reset, code 16 again, which must repeat the first value | as the first |
| ends of the DAC | code 0 and 31, the end with the smaller expected offset first | 5 us, drift under 0.2 mV in 1 us |
| untrimmed regulation | code 16, as the trimmed part | as above |

A point that has not settled is retried, up to ten more windows in calibration, eight in
regulation and thirty after a power-up. A point that still drifts
is a fallback: the sample then prints no output error and the command exits non-zero. The
ends of the DAC are an exception, because they feed no other figure. An end that does not
settle is counted in `reach_unsettled` and gives no reach figure. Where mid-scale does not
come back after the ends, the follower is powered up once more before the untrimmed part.

The Tcl side recomputes the comparator bisection from its printed steps and the code from
the printed trials, gain and offset, and fails the sample on a difference.

## Figures

| figure | meaning |
| --- | --- |
| error_mv | worst abs(VOUT - 1.8 V) at 1 mA over VIN 2.3, 3.3 and 5.5 V, at the code found |
| error_2v3_mv, error_3v3_mv, error_5v5_mv | the same, signed, at each VIN |
| untrimmed_mv | as error_mv at code 16 |
| code, code_margin | the code found, and its distance to 0 or 31 (0 means the DAC ran out) |
| offset_mv | comparator offset with its real source impedance and strobe |
| eval_gain | growth of a follower offset near 5 mV over the 1 us evaluate phase |
| power_up_us | time from VIN starting until the follower at code 16 settled |
| reach_low_mv, reach_high_mv | follower offset at the input at codes 0 and 31 |
| reach_unsettled | ends of the DAC where the follower did not settle (no reach printed) |
| fallbacks | points that were not settled, and transient operating points (must be 0) |

## Results

Three samples a corner with `signoff sim signoff/newslew.toml trim --corner C -j 2 --samples 3`,
schematic netlists except where the drawn blocks are extracted.

With the trim DAC's gates still on `ib_dac`, the bench printed trusted figures at every
corner. The tt and slow runs had every constant of the bench as it is now except the retry
counts, which did not come into play. The fast run had VIN ramps of 0.25 V/us and the same
retry counts:

| corner | time a sample (s) | error_mv | code | reach_low_mv | reach_high_mv | eval_gain | offset_mv | fallbacks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 21 to 27 | 2.54 to 5.08 | 15 to 20 | -25.7 (1 of 3) | 22.4 to 30.8 | 10.1 to 12.7 | 24.3 to 28.5 | 0 |
| slow | 21 to 30 | 7.11 to 7.67 | 17 to 22 | -22.8 (1 of 3) | 17.1 to 25.4 | 7.26 to 8.42 | 26.5 to 30.7 | 0 |
| fast | 32 to 46 | 0.84 to 2.34 | 14 to 18 | -30.2 (1 of 3) | 29.0 to 37.9 | 11.9 to 14.9 | 20.8 to 25.0 | 0 |

At code 0 the follower settled in one sample of three at each corner (see
trim_biaser_latch.md). The comparator offset there was mostly kickback (see
trim_comparator_kickback.md), and the trimmed errors were all negative because of it.

With the tree as it is now (comparator reference behind 100 kohm and 0.55 pF, trim DAC gate
line from vddl with its pull-down diodes), the same runs gave comparator offsets of -2.6 to
+2.5 mV, but 4 to 16 points of each sample did not settle, so only fast sample 3 printed an
output error (1.22 mV, code 17, fallbacks 0). At tt the DAC's gate line relaxes every 9 us,
and the follower jumps by +10 to +23 mV and -62 mV with it (see
trim_dac_reference_startup.md). The runs took 60 to 75 s a sample, most of it in retries.

## Run time

A sample that settles takes 21 to 46 s with two samples running at once on a machine shared
with other jobs, against 75 to 105 s for the earlier bench on the same circuit. The
comparator deck takes 3 to 4 s of it. The VIN ramps at 5.5 V and the untrimmed part are the
largest items. KLU saves about 10%.

## Problems met

| problem | cause | fix |
| --- | --- | --- |
| at tt (seed 2) the earlier bench read 36 mV at 5.5 V, and an operating point from scratch 21.7 mV at 3.3 V, where a transient from 2.3 V settled at 2.6 mV | the operating point from scratch converged on a second, stable state with the dynamic biaser on (`bsum` at 0.85 V, 14.6 mV across the inputs) | every point is reached by a transient from the one before, see above |
| at tt (seed 1) the operating point at code 16 in calibration gave -31 mV, with the biaser on | as above, in the follower | the search starts from a power-up from VIN 0 V, which gave +0.66 mV |
| after a 4 us power-up the follower offset did not change with the code, yet passed the drift check | the DAC reference charges the gate area of 44 units from 0.1 uA and needs about 35 us (see trim_dac_reference_startup.md) | 45 us power-up with a 5 us window |
| the gain run's operating point failed at reltol 1e-5 | the tolerance is too tight for an operating point of the whole top | the gain is read inside the transient at reltol 1e-4 and a 50 ns largest step: 12.806 against 12.793 for a 5 ns, 1e-5 run (20 ns gave 12.786, 100 ns 12.712) |
| `meas ... find v(a,b)` reported no such vector | ngspice's meas takes no differential pair | the probe is read from the vectors at the stop |
| the first stop of each transient printed `doAnalyses: Too many iterations without convergence` | ngspice's report of the first stop: the run goes on, and its power-up point agrees with a transient without stops (tt, seed 2: -1.9239 against -1.924 mV) | a doAnalyses line directly followed by `simulation interrupted` is not a failure |
| after a failed operating point a `let` kept the old value of the vector | the failed plot holds empty vectors, and a failed `let` changes nothing | no longer used; only one operating point remains, and its failure aborts the transient |
| at 1 V/us the step from 2.3 to 3.3 V latched the biaser on (tt, seed 1: 54 mV) | the line ramp trips the biaser | VIN moves at 0.5 V/us, the start-up ramp at fast. Over nine samples the errors moved by at most 26 uV against 0.25 V/us. |
| the ends of the DAC visited before regulating left the biaser on in the regulation that followed | the follower beyond about 20 mV trips the biaser | the ends come after the trimmed regulation, from a second power-up |
| VIN ramping down from 5.5 V ran four times slower than up | large-signal activity of the loop | the untrimmed part has its own power-up and ramps up |
| at 0 V, with a new pass device netlist, the operating point failed with a singular matrix at `xpass.ccmid` | two series MIM capacitors left a node with no DC path | fixed in `spice/pass_device.spice` by its owner |
| the comparator offset was -33 to 0 mV with the UVLO comparator on the same VREF node | its kick on VREF, with its `inp` at VDDL | the UVLO comparator has inputs of its own, as behind its filters on the chip |
| with the ends of the DAC visited, an unsettled end voided the whole sample | the ends feed no other figure | an end that does not settle gives no reach and counts in `reach_unsettled`, not in `fallbacks` |
| at fast, with the trim DAC's gate line driven from vddl and the dynamic biaser being reworked, every sample had 4 to 6 fallbacks | the power-up still drifted 50 uV in 5 us after 85 us, and VOUT rang at about 100 kHz by a few tenths of a mV at 3.3 and 5.5 V, slowly decaying (0.72 mV over 2 us, fast sample 1) | none in the bench, which prints no output error for these samples. Open with the owners of `trim_dac` and `dynamic_bias`. |

## Tests

`tests/trim_test.tcl` runs both decks on stand-ins (`tests/cases/trim_standin.spice`): a
comparator that trips at 3.1 mV, and a follower whose offset is -12.3 mV + 0.8 mV per code
with a gain of exactly 12. The known answers are an offset within 20 uV of 3.1 mV, code 15,
code 14 for a comparator offset of -6 mV, and the output errors. The patches
`tests/cases/trim_swapped_sar.patch` and `tests/cases/trim_swapped_bisection.patch` swap
the SAR decision and the bisection. On a copy with either patch the tests fail: 58 of 60
pass with the SAR swapped and 59 of 60 with the bisection swapped, each stopped by the
recomputation in Tcl.
