# Newslew at the crossings of its ranges

The three sign-off corners move the transistors, VIN, temperature and the passives together.
The slow corner pairs ss transistors with VIN 2.3 V, -20 C and high R and C, and the fast corner
pairs ff with 5.5 V, 85 C and low R and C. The specification's ranges allow every other
combination too, and some blocks depend on a pairing that the corners never make (the first
power-on reset weighed a poly resistor against an NMOS, and the bias start-up must keep up with
a fast ramp to 5.5 V at ss and -20 C, for example). Before the corners count as closed, each
block's shortest bench is therefore run once at four crossings. These runs are outside CI and
gate nothing. What they find is mended in the blocks or listed.

| crossing | process | VIN | temperature | R and C | VDDL (`vlogic`) |
| --- | --- | --- | --- | --- | --- |
| slow_cold_high | ss | 5.5 V | -20 C | high | 1.62 V |
| fast_hot_low | ff | 2.3 V | 85 C | low | 1.98 V |
| slow_passives_low | ss | 3.3 V | 27 C | low | 1.8 V |
| fast_passives_high | ff | 3.3 V | 27 C | high | 1.8 V |

We kept VIN 3.3 V, 27 C and a 1.8 V logic rail for the two passives crossings, so that they
show the passives against the transistors and nothing else. The power-on reset is the one block
for which another rail matters, because the specification allows a 1.62 V rail at any process.
We therefore also run `por` at slow_passives_low with `--at vlogic=1.62`.

## Configuration and commands

`crossings/newslew.toml` holds the four crossings as corners, with the same `[library]` cells
(`dac_clamp` and `follower_load` among them), `[[cell]]` layout keys and `[spice]` options as
`signoff/newslew.toml`, and `[[bench]]` entries that point at the project's own decks. It lies
outside `signoff/`, so CI does not run it. After `make layout` and `make rtl`, each bench was run
from the project's root with

```
signoff sim crossings/newslew.toml BENCH --corner slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high -j 4 --out build/crossings/BENCH
```

for BENCH in `comparator_block`, `por`, `level_shifter_block`, `bias_gen_block`, `biasstart`,
`switch_conductance`, `dac`, `amp_follower`, `dyn_rest`, `uvlo`, `softstart`, `loop`, `psrr`,
`dropout`, `iq`, `loadstep` and `follower` (the Makefile's `CROSSING_BENCHES`), one bench at a
time. `make crossings` runs the same loop with `-j` set to every core. The extra `por` run was

```
signoff sim crossings/newslew.toml por --corner slow_passives_low --at vlogic=1.62 -j 4 --out build/crossings/por_vlogic_1v62
```

Every run is nominal (no mismatch samples). `dropout` runs once at each crossing's own
temperature, so its row here has no `at` sweep.

`signoff sim` runs a configuration with no `[[spec]]` rows, but when the chosen corners differ
in VIN it refuses a deck that never uses `{vdd}` unless a row of that bench says why
(`comparator_block`, `switch_conductance`, `por` and `uvlo`). The configuration therefore
carries the project's rows for the benches it runs, with a reason on the `por` and `uvlo` rows,
and three `stretch` rows, which gate nothing, for the comparator's decisions and the follower
switch's conductance. The rows of `amp_follower`, `dac` and `dyn_rest` come from the drawn
blocks' own limits files. The quiescent-current row is left out, because the specification
states it at tt alone, and its figure is shown below for reference only. `softstart` and
`dyn_rest` carry `as_printed` on their overshoot and rest boost, as in `signoff/newslew.toml`
and `signoff/dynamic_bias.toml`, because these figures fall below 1 mV and 1 uA, and signoff
would otherwise take them for figures that lack their unit's prefix.

Not run: `trim` and `system`, which take minutes a run, `ratings`, `por_block`,
`trim_dac_block`, `logic_cosim` and the four `system_*` block benches, and the digital and
model benches (`flow`, `logic`, `model`). `por` and `dac` stand for the power-on reset and the
trim DAC.

## The run

The figures below are from one pass on 25 December 2026 between 01:41 and 01:50 UTC. It ran in
an export of commit f30efd0 (`git archive` into `build/h4/head`, then `make layout` and
`make rtl` there), so that edits to the working tree during the pass could not reach it. Its
runs and logs are in `build/h4/head/build/crossings/BENCH`. The error amplifier, trim DAC and
dynamic biaser are drawn, and every bench that contains them simulates their extracted netlists
(Magic, capacitance only). In every run netgen matched each extracted netlist to its schematic.
Every other block is its schematic. Note that signoff labels a run "on the schematic" as soon as
one cell in it is a schematic, so the mixed benches print that label too.

| bench | netlist |
| --- | --- |
| `amp_follower`, `dac`, `dyn_rest` | extracted block alone |
| `biasstart`, `softstart`, `loop`, `psrr`, `dropout`, `iq`, `loadstep`, `follower` | extracted error_amp, trim_dac and dynamic_bias, the rest schematic |
| `comparator_block`, `por`, `level_shifter_block`, `bias_gen_block`, `switch_conductance`, `uvlo` | schematic |

The 17 benches took 7 minutes 39 seconds on four cores, and the extra `por` run 57 seconds.
Every operating point of the pass converged in gmin stepping, and none needed source stepping
or the transient fallback. No run was voided.

## Rows

Misses are in bold. Limits are those of `signoff/newslew.limits.toml`, `signoff/newslew.toml`
and the drawn blocks' limits files.

| row | limit | slow_cold_high | fast_hot_low | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- | --- |
| `dropout` | at most 300 mV | 135.9 | 136.5 | 151.5 | 121.4 |
| `undershoot` | at most 250 mV | 220.8 | 240.4 | 230.0 | 227.7 |
| `undershoot_stretch` (gates nothing) | at most 150 mV | **220.8** | **240.4** | **230.0** | **227.7** |
| `settle_rise` | at most 2 us | 0.542 | 0.538 | 0.527 | 0.536 |
| `settle_fall` | at most 2 us | 1.010 | 1.111 | 1.026 | 1.043 |
| `psrr` | at least 25 dB | 30.69 | 31.65 | 34.19 | 31.28 |
| `phase_margin_0ma` | at least 45 deg | 60.91 | 51.15 | 51.82 | 59.35 |
| `phase_margin_20ma` | at least 45 deg | 76.74 | 75.15 | 73.08 | 74.33 |
| `bias_startup` | at most 3 us | 0 | 0 | 0 | 0 |
| `follower_phase_margin` | at least 45 deg | 57.51 | 48.21 | 47.32 | 55.42 |
| `follower_settling` (open at the corners) | at most 0.5 us | **0.894** | **0.719** | **1.135** | **0.918** |
| `evaluate_gain` | at least 10 | 13.94 | 18.98 | 21.89 | 14.35 |
| `por_release_low` | at least 1.25 V | 1.359 | 1.377 | 1.368 | 1.353 |
| `por_release_high` | at most 1.58 V | 1.461 | 1.450 | 1.436 | 1.402 |
| `por_release_delay` | at least 1.5 us | 6.20 | 2.41 | 3.70 | 3.27 |
| `por_rearm` | at least 1 | 1 | 1 | 1 | 1 |
| `por_idle` | at most 3 uA | 1.00 | 2.01 | 1.67 | 1.23 |
| `por_hysteresis` | at least 50 mV | 92.6 | 120.4 | 99.2 | 103.4 |
| `softstart_time` | at most 10 us | 6.42 | 1.40 | 2.68 | 3.89 |
| `softstart_overshoot` | at most 50 mV | 4.60 | 0.34 | 3.50 | 0.34 |
| `uvlo_trip_low` | at least 2.15 V | 2.199 | 2.197 | 2.197 | 2.199 |
| `uvlo_trip_high` | at most 2.3 V | 2.199 | 2.197 | 2.197 | 2.199 |
| `amp_follower` margin (error_amp's `follower_phase_margin`) | at least 45 deg | 55.72 | 50.71 | 48.87 | 55.60 |
| `dnl` (trim_dac's row, nominal) | at most 0.5 LSB | 0.058 | 0.011 | 0.012 | 0.011 |
| `rest_boost` (dynamic_bias's row, nominal) | at most 0.1 uA | 2.1e-7 | 2.7e-5 | 4.9e-7 | 1.2e-6 |

The comparator's two stretch rows read 1 and 0 (correct decisions) at every crossing. With a
1.62 V rail at slow_passives_low, `por` released between 1.368 and 1.439 V, with a release delay
of 5.03 us, 1.43 uA idle and 99.6 mV of hysteresis, so every `por` row held there too.

## Block benches without rows

| bench | figure | slow_cold_high | fast_hot_low | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- | --- |
| `comparator_block` | decides +1 mV and -1 mV correctly | yes | yes | yes | yes |
| | clock to output (ns) | 8.12 | 3.51 | 5.89 | 4.21 |
| | idle VDDL current (nA) | 0.51 | 1.27 | 0.47 | 0.48 |
| `level_shifter_block` | delay (ns) | 4.47 | 5.26 | 4.25 | 3.52 |
| | swing (V) | 5.5 | 2.3 | 3.3 | 3.3 |
| | powers up calibrating, VIN first and VDDL first | yes | yes | yes | yes |
| | idle current (nA) | 0.06 | 0.62 | 0.02 | 0.05 |
| `bias_gen_block` | ib_amp (uA) | 0.767 | 1.341 | 1.190 | 0.869 |
| | ib_amp spread, VIN 2.1 to 5.5 V (%) | 0.38 | 0.21 | 0.24 | 0.28 |
| | supply current (uA) | 2.19 | 3.80 | 3.36 | 2.47 |
| `switch_conductance` | fb to inp at 1.2 V, gate 2.2 V (uS) | 102 | 287 | 141 | 285 |
| | cal_out to inn at 1.2 V, gate 2.2 V (uS) | 110 | 297 | 150 | 297 |
| | cal_out to inn, lowest over 0 to 1.4 V, gate 2.2 V (uS) | 2.85 | 101 | 11.4 | 57.9 |
| `dac` | full scale (nA) | 512 | 480 | 479 | 482 |
| `dyn_rest` | trip, boost 1 uA (mV) | 46.6 | 46.5 | 43.4 | 42.2 |
| `uvlo` | VREF dip from kickback (mV) | 77.9 | 125 | 97.8 | 106 |
| `iq` | VIN current at no load (uA), for reference only (row at tt, 80 uA) | 33.2 | 48.3 | 45.8 | 35.0 |

The switch bench drives its gates at 2.2 and 2.3 V whatever the corner, so its slow_cold_high
figures are those of the slow corner (ss, -20 C), where the switches are weakest.
`uvlo` ramps VIN itself from 2.05 to 2.4 V, so only the process, temperature and rail of a
crossing reach it.

## Failures

Every miss of the pass, with the note that holds its cause. No run gave no value.

| bench | crossing | what was seen | note |
| --- | --- | --- | --- |
| `follower` | all four | `follower_settling` 0.894, 0.719, 1.135 and 0.918 us against 0.5 us. The row is open at the sign-off corners too (1.081 us at slow, see below). At slow_passives_low `cal_out` overshoots by 44 mV and rings for about 0.7 us, and its last 1.5 mV then move in time with a ring of about 4 mV on the trim DAC's gate line that the slew starts (the run's deck with inner nodes saved, run by hand in `build/h4/manual/follower_spl`, and not followed further). | `doc/notes/crossing_follower_limit_cycle.md`, `signoff/pending`, and `doc/notes/dac_sink_coupling.md` for the reference loop |
| `loadstep` | all four | `undershoot_stretch` 220.8, 240.4, 230.0 and 227.7 mV against 150 mV. A stretch row, which gates nothing, and missed at the corners too. | `doc/notes/dynamic_bias_speed.md` |

Every other row was met at every crossing, and every block bench without a row showed its
block working (the tables above). The thinnest margins are the gating `undershoot` row at
fast_hot_low (240.4 mV against 250 mV) and the follower's phase margin at slow_passives_low
(47.3 deg against 45 deg).

For comparison, `loadstep` and `follower` were also run at the sign-off corners in the same
export (`signoff sim signoff/newslew.toml BENCH --corner slow,tt,fast -j 3`, extracted core,
runs in `build/h4/head/build/pending_check`). The undershoot was 230.7, 229.0 and 236.4 mV at
slow, tt and fast, and `follower_settling` 1.081, 0.828 and 0.646 us, so the crossings add at
most 4 mV of undershoot and 54 ns of settling to the worst corner.

## Against the pass at 1f0df56

The previous pass ran on 24 December 2026 in an export of commit 1f0df56. These of its failures
are gone:

- `biasstart` at slow_cold_high: 0 us against 5.83 us before. bias_gen now lifts the start node
  with three XS1 units (`doc/notes/crossing_bias_startup.md`), and `bias_gen_block` gives the
  same currents as before.
- `por` at the passives crossings: the release now lies between 1.353 and 1.461 V at all four
  crossings, against 1.219 V (fast_passives_high) and 1.616 V (slow_passives_low) before, and
  between 1.368 and 1.439 V with the 1.62 V rail (1.609 V before). The detector is the NPN pair
  of `doc/notes/por_ratio_trip.md`, and its figures here are those of that note.
- `loadstep` at fast_hot_low and slow_passives_low: the runs now give values, and VOUT ends
  every run within 0.1 mV of its level before the steps, where before it ended 7 and 22 mV low
  at the other two crossings and was still moving at these two. The trim DAC's
  gate line has a pull-down of its own (`doc/notes/crossing_loadstep_recovery.md`). The bench's
  script now also stops when VOUT does not come back within 10 mV.
- The follower's limit cycle at slow_passives_low, seen in earlier passes on the working tree,
  is not there. `cal_out` moves by 0.7 to 1.6 mV peak to peak over the last 0.5 us of the
  follower phase at every crossing.

These remain: `follower_settling` at all four crossings, now 0.72 to 1.13 us against 0.64 to
0.97 us before, and slowest at slow_passives_low (0.688 us before), and `undershoot_stretch` at
all four. The undershoot itself grew by 5.0 and 7.4 mV where both passes have a figure, in line
with what the longer boost mirrors were measured to cost (`doc/notes/trim_biaser_latch.md`).
The evaluate gain rose by 2.5 to 4.8 with the split `cal_out` load
(`doc/notes/evaluate_gain_split_load.md`). The soft-start overshoot fell from 20.2, 5.53 and
0.62 mV to 4.60, 3.50 and 0.34 mV at slow_cold_high, slow_passives_low and fast_passives_high.
Of the other figures, `settle_fall` moved by about 12% (down at slow_cold_high, up at
fast_passives_high), the level shifter's delay fell by 3 to 5% with its new output stage, and
the rest moved by less than 4%, leaving aside currents below 1 nA.

## Seen in earlier passes

In one earlier pass the explicit operating point of `loop` at 0 mA and slow_cold_high failed
(gmin and source stepping), ngspice fell back on a transient operating point that had no loop
gain (-89 dB at 0.1 Hz), and the bench rightly printed no margin. The same circuit converged in
a separate deck at 1.803 V, and in the last two passes every operating point converged. The
bench does not stop on a failed operating point, so it depends on its own checks to print
nothing in such a case.

The follower's limit cycle at slow_passives_low hung on the parasitics (it came with the
schematic biaser and the extracted amplifier), and the follower's phase margin there is still
the lowest of the pass, so `follower` at that crossing is worth running after any change to the
error amplifier, the biaser or the calibration path.

## Running it again

A pass is the two commands above, the first once for each bench, from the project's root after
`make layout` and `make rtl`. It takes about 8.5 minutes on four cores, most of it in
`biasstart` (1.7 minutes), `uvlo` (1.2 minutes) and `por` (1.1 minutes). `signoff sim` exits
with 1 when a row is missed or gives no value, so a script that runs the pass should go on to
the next bench and report the status at the end.
