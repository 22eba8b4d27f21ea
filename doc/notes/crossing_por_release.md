# Power-on reset level outside its window with the passives crossed

## What failed
`por` at the two passives crossings (schematic):

| crossing | lowest release | highest release | rows |
| --- | --- | --- | --- |
| slow_passives_low (ss, 27 C, low R and C, VDDL 1.8 V) | 1.532 V (1 ms ramp) | 1.616 V (1 us ramp) | `por_release_high` missed, limit 1.58 V |
| fast_passives_high (ff, 27 C, high R and C, VDDL 1.8 V) | 1.219 V (1 ms ramp) | 1.320 V (1 us ramp) | `por_release_low` missed, limit 1.25 V |

The other rows (delay, re-arm, idle current, hysteresis) were met at all four crossings. At
slow_cold_high and fast_hot_low the release lay between 1.282 and 1.545 V.

## Cause
The detector compares a poly resistor with a MOS current. `sense` falls once XM1 (NMOS, gate
on VDDL) sinks what XR1 (res_high_po, 1.1 Mohm) can supply, so the trip sits where XM1's
current equals about half of VDDL over XR1. XM1 runs in strong inversion there, and a change of
the resistor's current moves its gate voltage, and with it VDDL, by a large part of the change
in overdrive. A lower resistance asks more current of XM1 and raises the trip.

The sign-off corners pair the slow NMOS with high R and the fast NMOS with low R, so the two
effects partly cancel there. The crossings add them. Read from the 1 ms ramp:

| process | passives | temperature | trip |
| --- | --- | --- | --- |
| ss | high | -20 C | 1.426 V (slow_cold_high) |
| ss | low | 27 C | 1.532 V (slow_passives_low) |
| ff | low | 85 C | 1.282 V (fast_hot_low) |
| ff | high | 27 C | 1.219 V (fast_passives_high) |

The 1 us ramp adds 70 to 120 mV of lag on top (see `por_slow_corner_delay.md`), so the
release spreads from 1.219 to 1.616 V, 400 mV against the 330 mV window of the two rows.
Re-centring XR1 alone cannot close both rows.

Neither miss stopped the block from working. At fast_passives_high with VDDL held at 1.2 V
(commit 1f0df56),
`comparator_block` decided both signs correctly (32 ns from clock to output) and
`level_shifter_block` switched in 6.6 ns and powered up calibrating in both orders, so a
release at 1.219 V is early only against the row's margin. At slow_passives_low the rail may
also be 1.62 V, which the specification allows at any process. Run that way
(`--at vlogic=1.62`), the 1 us ramp released at 1.609 V, 11 mV below the rail, and the other
rows held.

## Fix
Two ways were proposed here: a long NMOS load in place of XR1 that tracks XM1, and a res_high_po
divider on XM1's gate with a small load current. Neither works. The divider trades the sheet
resistance for XM1's threshold drift, and the release then spread from 0.93 to 1.74 V. An NMOS
load with its gate on VDDL is saturated, never in triode, and a PMOS load with its gate on vss
does not cross XM1's current either, so both released as soon as the first inverter could switch.

The detector is now a Widlar pair of NPN transistors whose level is a Vbe plus a PTAT voltage
set by resistor ratios (`por_ratio_trip.md`). On the schematic it releases between 1.353 and
1.461 V at the three corners and the four crossings, on all three ramps, and meets the other
rows of the `por` bench. With the rail of slow_passives_low at 1.62 V it releases between 1.368
and 1.439 V.

## Pass of 25 December 2026
The crossing pass on an export of commit f30efd0 (`doc/crossings.md`, schematic) gave exactly
the figures of version E in `por_ratio_trip.md`: the release lay between 1.353 and 1.461 V at
the four crossings, and between 1.368 and 1.439 V at slow_passives_low with `--at
vlogic=1.62`. Every row of the `por` bench was met in both runs, so both misses recorded above
are gone.
