# VOUT held low for microseconds after the falling load step

## What failed
`loadstep` at commit 1f0df56 gave no figures at fast_hot_low and slow_passives_low. The deck
ran, but after the 20 to 0.5 mA edge VOUT was still moving when the run ended, and the
settling script stopped ("signal does not settle within 0.010 of 1.7597859480129998 by the end
(20e-6)" at fast_hot_low), which voids the whole run. The deck itself had printed 231 and
223 mV of undershoot there. At the other two crossings the rows were met, but VOUT ended the
run 7 mV (slow_cold_high) and 22 mV (fast_passives_high) below its level before the step.

The same fault is at the typical corner. `signoff sim signoff/newslew.toml loadstep --corner tt`
on the same commit ended at 1.772 V against 1.802 V before the step, and still printed
`settle_fall_us` = 0.93 us, because the script measures settling against the level of the last
microsecond, not against the level before the step.

Earlier passes on the working tree, before the trim DAC change of commit 1abec03, ended every
crossing within 1 mV of the level before the step.

## Cause
The folding nodes collapse after the falling edge and the amplifier stops for about 6 us. A
transient of the bench at fast_hot_low with the inner nodes saved (commit 1f0df56, extracted
core):

| time | VOUT | fold_a, fold_b | tail | pass gate |
| --- | --- | --- | --- | --- |
| 4.5 us (0.5 mA, before the steps) | 1.800 V | 1.63 V | 0.57 V | 1.489 V |
| 13 us (after the falling edge) | 1.755 V | 0.50 V | 0.49 V | 1.491 V |
| 16 us | 1.748 V | 0.31 V | 0.31 V | 1.491 V |
| 19.5 us | 1.754 V | 1.59 V, 0.64 V | 0.55 V | 1.490 V |
| 20 us | 1.789 V | 1.58 V, 0.74 V | 0.56 V | 1.489 V |

Both folding nodes fall to the tail's voltage, so something sinks more from them than the
folding sources give, and the output stage holds the pass gate where the edge left it. The
same run with every block as its schematic (`--schematic`) does the same, so the layout is not
the cause. The trim DAC sinks its units' current from the folding nodes, and commit 1abec03
changed its reference: the 13 reference units' gate line (`gline`) is now driven by a
source follower (XMH) from VDDL with only the diode XDH to pull it down. At 20 mA the adaptive
bias raises `dac_ref` with the tail current, the follower lifts `gline` quickly, and after the
falling edge only XDH's small current brings the 6 pF line down again. Until it does,
the 31 units sink many times their current from the folding nodes.

The schematic run with `gline` and `dac_ref` saved shows it at fast_hot_low:

| time | `dac_ref` | `gline` | fold_a, fold_b |
| --- | --- | --- | --- |
| 4.5 us (0.5 mA) | 1.009 V | 0.527 V | 1.63 V |
| 11.9 us (20 mA) | 1.511 V | 0.751 V | 1.93 V |
| 13 us | 0.004 V | 0.649 V | 0.15 V |
| 16 us | 0.010 V | 0.628 V | 0.21 V |
| 20 us | 0.013 V | 0.610 V | 1.57 V, 0.74 V |

Half a microsecond after the edge `gline` is 122 mV above its rest level, and 83 mV seven
microseconds later. The units run near weak inversion, so the 31 units (240 nA at rest) then
sink some ten to twenty times their rest current, more than the folding sources give at rest
(about 1 uA a side).

## Proposed fix
In `spice/trim_dac.spice`, give `gline` a pull-down that is as strong as the follower's
pull-up, for example a second diode-connected unit or a small constant sink from `gline`, or
hold the line with XMH's gate on a copy of the rest reference instead of `ib_dac`, so that the
DAC ignores the adaptive bias while regulating. The loadstep script should also compare the
final level with the level before the step, so that a shift like the one at tt is a failure
and not a pass. Neither has been simulated.

## Pass of 25 December 2026
XDH gave way to four small diodes (commit f4a47f7) and then to a pull-down of its own, XPD
(about 150 kohm, 2 to 5 uA), with 0.3 pF on `ib_dac` (XCIB) to compensate the follower loop
(commit 62916ed, `dac_reference_settling.md`). The loadstep script now also stops when VOUT ends more than
10 mV from its level before the steps. In the crossing pass on an export of commit f30efd0
(`doc/crossings.md`, extracted core) `loadstep` gave figures at all four crossings, and VOUT
ended every run within 0.1 mV of its level before the steps. The same deck at fast_hot_low with
the inner nodes saved (run by hand in `build/h4/manual/loadstep_fhl`):

| time | VOUT | fold_a, fold_b | `dac_ref` | `gline` |
| --- | --- | --- | --- | --- |
| 4.5 us (0.5 mA) | 1.800 V | 1.63 V | 1.458 V | 0.526 V |
| 11.9 us (20 mA) | 1.803 V | 1.93 V | 1.751 V | 0.750 V |
| 13 us | 1.783 V | 1.65 V, 1.64 V | 1.400 V | 0.466 V |
| 14 us | 1.800 V | 1.63 V | 1.462 V | 0.527 V |
| 20 us | 1.800 V | 1.63 V | 1.458 V | 0.526 V |

The gate line still rises with the adaptive bias at 20 mA, but it is back at its rest level
2 us after the falling edge, and the folding nodes stay above 1.56 V. The fault described above
is gone. The tt run quoted at the top was not repeated.
