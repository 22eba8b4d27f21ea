# Trim DAC reference loop: late at start-up, relaxing after load steps

The DAC's reference loop holds the 13 reference units at the current that `error_amp` puts
into `dac_ref` (0.1 uA plus a fortieth of the sense current above the dead zone). The
reference units sink `ib_dac` with their gates on `gline`, and the follower XMH drives
`gline`, the gates of all 44 units, from VDDL. `ib_dac` is the loop's integrating node.

## What was seen

Both faults were in the drawn DAC (extracted, with the core extracted and the other blocks
as schematics).

| run | figure |
| --- | --- |
| `system`, slow, VIN to 5.5 V | code 28 (trials 16, 24, 28, 30, 29) against 17 from a DC search, VOUT 28.0 mV off, trim final 14.8 us |
| `system_mismatch`, slow, samples 1 to 4 | VOUT 22.5, 19.6, 10.3 and 5.8 mV off, code distance 5 to 11 |
| `loadstep_trimmed`, fast, 2.3 V, -20 C (code 20) | settling 6.79 us, VOUT wandering 16.3 mV, `gline` swinging 347 mV until the run ends |

At start-up on the 10 us ramp, VIN passes 2.3 V at 24.2 us and the first strobe comes at
30.5 us. The bias core starts near VIN = 1.9 V, and from then on `ib_dac` rose at about
0.2 V/us from 0 to 1.94 V on 0.5 pF (0.3 pF of XCIB, the rest wiring). At the first strobe
`gline` was at 0.34 V against 0.74 V, so the first trials saw a DAC that sank almost nothing.

After the 20 to 0.5 mA edge, `gline` swung between 0.46 and 0.80 V with a period near 30 us.

## Cause

Two things in the loop, found with a bench of the loop alone (bias_gen, the DAC reference
lines of `error_amp`, `trim_dac` and `dac_clamp`, the folding nodes held at VDD - 0.25 V,
schematics with the extracted DAC's wiring capacitance added). The bench shows the same
relaxation (348 mV peak to peak) and the same late start as the whole circuit.

The units' drain charge couples `gline` into `ib_dac`. In weak inversion the model gives each
6/8 um unit 32 fF of gate-to-drain transcapacitance, 0.42 pF for the 13 reference units,
and it pushes `ib_dac` up when `gline` rises. That is positive feedback through the follower,
comparable to the 0.5 pF on `ib_dac`, and it gives the loop a right-half-plane zero near
0.8 MHz. The loop gain measured at the follower's gate had 22 degrees of phase margin at rest
(ff, -20 C, 2.3 V), and 10 to 25 degrees at 20 mA, where the reference units carry 30 times
more. A smaller XCIB made the loop oscillate at rest.

The fixed pull-down cannot follow a falling edge. With XPD (a triode resistor of about
150 kohm) biasing XMH at 2 to 8 uA, the units sank far more than `ib_dac` after the edge,
`ib_dac` fell below XMH's turn-on, and `gline` decayed through XPD alone. `ib_dac` then had
to climb back at 0.1 uA on 0.5 pF, and the poorly damped loop overshot into the next cycle.

## Attempts

Bench of the loop alone. Phase margin at rest is at ff, -20 C, 2.3 V. The fall is at the
same point, code 20. The start is at ss, -20 C, VIN to 5.5 V in 10 us, where the first
decision comes 6.3 us after VIN passes 2.3 V.

| variant | phase margin at rest | after the falling edge | start: `gline` within 5 mV of final |
| --- | --- | --- | --- |
| as drawn (XPD 1/8, XCIB 0.3 pF) | 22 deg | relaxation, 397 mV peak to peak | 12.8 us after 2.3 V |
| XPD 2/8 (17 uA from VDDL) | | relaxation, 371 mV | 12.8 us |
| XPD 4/8 (35 uA from VDDL) | 34 deg | settled in 1.2 us | 13.4 us |
| XPD 4/8, XCIB 0.13 pF | unstable | oscillates, 813 mV | never |
| diode pull-down 40/0.5, no XPD, XCIB 0.07 pF | 38 deg | settled in 1.0 us | 8.8 us, rings |
| diode pull-down 40/0.5, XCIB 0.3 pF | 63 deg | settled in 1.3 us | 11.4 us |
| diode, XCIB 0.16 pF, precharge of `ib_dac` from VDDL | 52 deg | settled in 0.9 us | 5.8 us |
| as above, follower four times wider | 47 deg | settled in 0.7 us | 5.6 us |
| final: the rows' end devices as the diode, XCIB 0.2 pF | 42 deg | settled in 1.5 us | 5.9 us |

A stronger fixed pull-down cures the fall but costs 35 uA from VDDL at rest and leaves the
start as it was. The start is slow because `ib_dac` has to travel about 1.9 V on 0.1 uA, and
every capacitance removed from `ib_dac` costs phase margin against the drain charge.

Whole circuit:

| attempt | run | result |
| --- | --- | --- |
| 1: diode 40/0.5, follower 4/0.5, precharge, XCIB 0.16 pF | `system`, slow, 5.5 V, schematic | code 18, VOUT 1.72 mV off, trim final 14.8 us |
| 1 | `loadstep_trimmed`, fast, 2.3 V, -20 C, schematic | settling 0.80 us, wander 5.0 mV, `gline` swing 32 mV |
| 2: final | `system`, slow, 5.5 V, extracted | code 18 (trials 16, 24, 20, 18, 19), VOUT 1.76 mV off, trim final 14.8 us |
| 2 | `loadstep_trimmed`, fast, 2.3 V, -20 C, extracted | settling 1.17 us, wander 0.58 mV, `gline` swing 1.4 mV |

In attempt 1 the whole-circuit run was probed at the strobes: `gline` was 3.0 mV above its
final value at the first decision and within 1.1 mV from the second on.

## Fix

| device | before | after | why |
| --- | --- | --- | --- |
| XPD | 1/8 um in triode, gate on VDDL | 14 diode-connected 6/1 um devices (the array rows' end dummies) | pulls `gline` down with the units, 5 to 10 times `ib_dac`, so XMH is never cut off for long and the gate line's pole follows the load |
| XMH | 1/0.5 um | four 1/0.5 um fingers | keeps `ib_dac` where it was at 20 mA (2.2 V at most) although the diode draws more there |
| XPC | none | PMOS diode 1/4 um from VDDL | VDDL comes up before VIN, so `ib_dac` starts from VDDL less a PMOS threshold (0.66 V at ss, -20 C) instead of 0 |
| XCIB | 0.3 pF | 0.2 pF | faster start; the diode pull-down keeps 42 to 48 degrees at rest and 56 to 77 degrees at 20 mA |

The pull-down diodes sit where the rows' end dummies were, with the same shape, so the
common-centroid array and its surroundings are unchanged. The drawn DAC passes DRC, LVS
and its DNL row (0.33 LSB at slow, 30 samples).

The current from VDDL falls at rest and rises at full load (loop bench, operating points):

| | at rest | at 20 mA |
| --- | --- | --- |
| before | 2.5 to 7.9 uA | 2.7 to 8.2 uA |
| after | 0.5 to 1.3 uA | 16 to 52 uA |

XPC leaks at most 4.4 nA into `ib_dac` in operation (ff, 85 C, where `ib_dac` is lowest), a
3% change of the DAC's unit current. While VIN is still 0 it passes up to 0.8 uA from VDDL
into the reference source's well (ff, 85 C).

## After

Whole circuit, extracted DAC and core, the other blocks as schematics, from `signoff run
signoff/newslew.toml` in `.ci/run` on a clean clone of commit f459df9:

| row | before | after |
| --- | --- | --- |
| `function_slow_high_vin` (slow, VIN 5.5 V) | 28.0 mV, code 28 | 1.76 mV, code 18 (trials 16, 24, 20, 18, 19) |
| `function_mismatch_slow` (samples 1 to 4) | 5.8 to 22.5 mV | 2.32, 0.81 and 2.27 mV; sample 4 no figure (its DC search fell back to a transient op; the start-up alone gives code 23, 1.94 mV) |
| `system_mismatch` code distance, slow samples 1 to 4 (outside CI's row) | 5 to 11 codes | 1, 0 and 1 codes for samples 1 to 3 |
| `settle_fall_code20` (ff, 2.3 V, -20 C) | 6.79 us, VOUT wandering 16.3 mV | 1.00 us, VOUT wandering 0.59 mV |
| `function` (tt, slow, fast) | 1.90, 12.62, 2.28 mV | 1.88, 1.93, 2.33 mV |
| trim time (tt, slow, fast) | 15.04, 15.01, 14.82 us | 15.04, 15.01, 14.82 us |
| DAC DNL, 30 samples (tt, slow, fast) | 0.197, 0.232, 0.173 LSB | 0.280, 0.328, 0.214 LSB |

### Held codes

`signoff sim signoff/newslew.toml loadstep_trimmed --corner tt,slow,fast --at vdd=2.3,5.5 --at
temp=-20,85 --at code=0,8,20,31` (48 runs, the nominal part held at each code, core extracted).
In every run the loop came back to rest: from 4 us after the falling edge ended to the end of
the window (16.5 to 60 us) the gate line moved by at most 0.64 mV and VOUT by at most 0.67 mV,
peak to peak. From 2 us after the edge the gate line was still returning, by up to 6.5 mV
(tt), 20.4 mV (slow) and 1.4 mV (fast). Falling-edge settling to 10 mV of the
level before the step:

| code | tt | slow | fast |
| --- | --- | --- | --- |
| 0 | 1.13 to 2.18 us | 1.19 to 2.72 us | 1.05 to 1.72 us |
| 8 | 0.96 to 1.20 us | 0.94 to 1.25 us | 0.93 to 1.21 us |
| 20 | 0.70 to 1.23 us | 0.77 to 1.19 us | 0.94 to 1.16 us |
| 31 | 1.00 to 1.49 us | 0.91 to 1.80 us | 0.93 to 1.12 us |

At code 0 and VIN 5.5 V the settling passes 2 us (tt 2.07 and 2.18 us, slow 2.72 us at both
temperatures), and the undershoot at code 0 and 85 C is 254.8 mV (tt, 2.3 V), 266.1 and
260.1 mV (slow), and 252.5 mV at code 8 (slow, 2.3 V, 85 C). These runs are of a nominal part,
whose inputs then sit apart by the DAC's whole offset: at code 0, VOUT rests 35 to 60 mV above
its code-16 level, so the inputs are 23 to 40 mV apart, close to or past the biaser's trip.
A part that the trim leaves at code 0 has its pair's offset cancelled and its inputs together.
Three such parts were run by hand: the same decks with the two fingers of the input device
XMI1 given a threshold shift (`alter @m.xdut.xamp.x16...[delvto]`, and x24) that brings VOUT
at code 0 back to the code-16 level (-39.5 mV at tt, 5.5 V, 85 C; -32.9 mV at slow, 2.3 V,
85 C; -29.1 mV at slow, 5.5 V, -20 C). They settled in 1.96, 1.82 and 1.04 us, with 219.2,
219.2 and 177.1 mV of undershoot. The tail that remains at code 0 is the gate line's dip below
its rest after the edge (12 mV at tt, 5.5 V, 85 C), which takes a quarter of the DAC's current
off for about a microsecond.

### VIN ramps

The runs on 1 us and 100 us VIN ramps, on the last part of a 1 ms ramp and with VIN up before
VDDL are in the datasheet's VIN ramp table. On every one the code came within one of the 10 us
ramp's at the same corner.
