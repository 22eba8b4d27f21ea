# Power-on reset released below the working level of the VDDL circuits

## What failed
The first `por` was a high-pass (3.2 pF, 2.7 Mohm) into a Schmitt trigger. Run through
`benches/por.sp` at the slow corner, it released `rst_n` at VDDL 0.97 V on a 1 ms ramp and at
0.81 V on the second 1 ms ramp, and on a 1 us ramp it released about 16 us after VDDL had
settled. At 0.97 V the level shifters cannot switch, so the search ran in the wrong state and
the pass device stayed off (review item F7).

## Cause
A high-pass releases after a time, not at a level. On a slow ramp the sense node has decayed
long before VDDL is useful.

## Where the VDDL circuits start to work
We held VDDL at fixed levels and checked that the level shifter's output followed its input
within 2 us (50 fF loads), and ran `benches/blocks/comparator.sp` with `--at vlogic=...`.

| corner | level shifter, VIN 2.3 V | level shifter, VIN 5.5 V | comparator decides (1 mV) |
| --- | --- | --- | --- |
| slow | 1.10 V | 1.20 V (at 1.15 V the output did not return low) | 1.2 V, 274 ns; not at 1.1 V |
| tt | 0.95 V | 1.05 V | 1.1 V; not at 1.0 V |
| fast | 0.85 V | 0.90 V | 1.0 V (lowest tried) |

The release must therefore lie above 1.2 V at every corner, and below the 1.62 V rail of the
slow corner.

## Fix
The new `por` compares VDDL with itself. XM1 is a long NMOS with its gate on VDDL, and XR1
(1.1 Mohm) pulls its drain (`sense`) up to VDDL. While XM1 is off, `sense` follows VDDL. Once
XM1's current times XR1 exceeds about half of VDDL, `sense` falls, and three inverters raise
`rst_n`. The first inverter's output closes XM2, which puts XM3 (half of XM1) beside XM1, so
the trip snaps and the falling trip is about 110 mV lower than the rising one. There is no
capacitor and no stored state. From VDDL = 0 every node is held by a device with the whole of
VDDL on its gate, or by XR1, so a second ramp starts exactly like the first.

At the trip XM1 has about 0.5 V of overdrive, near its zero temperature coefficient, so the
trip moves only about 35 mV between -20 and 85 C. Process moves it about 100 mV, a little less
than it would because the high-resistance corner comes with ss and lowers the trip. Once
released, VDDL/XR1 flows through XR1 and XM1, which is the whole idle current.

Results of `benches/por.sp` (schematic, 1 us, 10 us and 1 ms ramps through 10 ohm, 20 fF on
`rst_n`, read at half of `vlogic`):

| corner | release_low_v | release_high_v | rearm_ok | hysteresis_mv | idle_ua |
| --- | --- | --- | --- | --- | --- |
| tt | 1.351 | 1.456 | 1 | 104 | 1.48 |
| slow | 1.427 | 1.557 | 1 | 110 | 1.20 |
| fast | 1.281 | 1.357 | 1 | 110 | 1.79 |
| slow at 85 C | 1.381 | 1.483 | 1 | 122 | 1.08 |
| fast at -20 C | 1.323 | 1.425 | 1 | 95 | 1.96 |

The lowest level always comes from the 1 ms ramp and the highest from the 1 us ramp. The
difference is the delay of the detector, covered in `por_slow_corner_delay.md`. The clamp
and the holding capacitors described in `por_fresh_ramp.md` belonged to the high-pass and are
gone.

## Release delay
The first level detector released rst_n about 0.1 us after the trip. In the whole-circuit bench
at the slow and fast corners VDDL rises in 0.5 us and the clock starts at 0.5 us, so reset was
over before the first clock edge. The sequencer's flip-flops, reset only by an edge of rst_n or
of the synchronised reset, never left their unknown state in Icarus, the outputs came out low,
`cal` fell at once and `ready` never rose. A starved stack of four long devices onto 0.65 pF now
delays the release by 2.5 us (fast), 3.4 us (tt) and 6.1 us (slow) after the trip, measured by
`benches/por.sp` as `release_delay_us`, and the row por_release_delay holds it above 1.5 us.
