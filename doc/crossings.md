# Newslew at the crossings of its ranges

The three sign-off corners move the transistors, VIN, temperature and the passives together.
The slow corner pairs ss transistors with VIN 2.3 V, -20 C and high R and C, and the fast corner
pairs ff with 5.5 V, 85 C and low R and C. The specification's ranges allow every other
combination too, and some blocks set a level by weighing one kind of device against another
(the power-on reset weighs a poly resistor against an NMOS, for example). Before the corners
count as closed, each block's shortest bench is therefore run once at four crossings. These
runs are outside CI and gate nothing. What they find is mended in the blocks or listed.

| crossing | process | VIN | temperature | R and C | VDDL (`vlogic`) |
| --- | --- | --- | --- | --- | --- |
| slow_cold_high | ss | 5.5 V | -20 C | high | 1.62 V |
| fast_hot_low | ff | 2.3 V | 85 C | low | 1.98 V |
| slow_passives_low | ss | 3.3 V | 27 C | low | 1.8 V |
| fast_passives_high | ff | 3.3 V | 27 C | high | 1.8 V |

We kept VIN 3.3 V, 27 C and a 1.8 V logic rail for the two passives crossings, so that they
show the passives against the transistors and nothing else. The power-on reset is the one block
for which another rail matters. At slow_passives_low it releases at 1.616 V on the 1 us ramp,
close to the 1.62 V rail that the specification allows at any process, so we also ran `por`
there with `--at vlogic=1.62`. It then released at 1.609 V, with the other rows unchanged in
verdict.

## Configuration and commands

`crossings/newslew.toml` holds the four crossings as corners, with the same `[library]` cells,
`[[cell]]` layout keys and `[spice]` options as `signoff/newslew.toml`, and `[[bench]]` entries
that point at the project's own decks. It lies outside `signoff/`, so CI does not run it. Each
bench was run with

```
signoff sim crossings/newslew.toml BENCH --corner slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high -j 2 --out build/crossings/BENCH
```

for BENCH in `comparator_block`, `por`, `level_shifter_block`, `bias_gen_block`, `biasstart`,
`switch_conductance`, `dac`, `amp_follower`, `dyn_rest`, `uvlo`, `softstart`, `loop`, `psrr`,
`dropout`, `iq`, `loadstep` and `follower`. Every run is nominal (no mismatch samples).
`dropout` runs once at each crossing's own temperature, so its row here has no `at` sweep.

`signoff sim` runs a configuration with no `[[spec]]` rows, but when the chosen corners differ
in VIN it refuses a deck that never uses `{vdd}` unless a row of that bench says why
(`comparator_block`, `switch_conductance`, `por` and `uvlo`). The configuration therefore
carries the project's rows for the benches it runs, with a reason on the `por` and `uvlo` rows,
and three `stretch` rows, which gate nothing, for the comparator's decisions and the follower
switch's conductance. The rows of `amp_follower`, `dac` and `dyn_rest` come from the drawn
blocks' own limits files. The quiescent-current row is left out, because the specification
states it at tt alone, and its figure is shown below for reference only. The `softstart` bench
carries `as_printed = ["overshoot_mv"]`, because its overshoot is below 1 mV at three crossings
and signoff would otherwise take that figure for one that lacks its unit's prefix.
`signoff/newslew.toml` does not have this key on `softstart` yet.

Not run: `trim` and `system`, which take minutes a run, and `ratings`, `por_block`,
`trim_dac_block`, `logic_cosim` and the three `system_*` block benches. `por` and `dac` stand
for the power-on reset and the trim DAC.

## The run

The figures in the tables are from one pass on 24 December 2026 between 16:54 and 17:07 UTC.
The working tree changed several times during the afternoon's earlier passes, as other blocks
were being edited, so this pass ran in an export of commit 1f0df56 (`git archive` into
`build/crossings/head`, layout built there with `make layout`), which holds no uncommitted
work. Its runs and logs are in `build/crossings/head/build/crossings/BENCH`, and the few extra
runs quoted in the notes say where they ran. The error amplifier, trim DAC and
dynamic biaser are drawn, and every bench that contains them simulates their extracted
netlists (Magic, capacitance only). Every other block is its schematic.

| bench | netlist |
| --- | --- |
| `amp_follower`, `dac`, `dyn_rest` | extracted block alone |
| `biasstart`, `softstart`, `loop`, `psrr`, `dropout`, `iq`, `loadstep`, `follower` | extracted error_amp, trim_dac and dynamic_bias, the rest schematic |
| `comparator_block`, `por`, `level_shifter_block`, `bias_gen_block`, `switch_conductance`, `uvlo` | schematic |

## Rows

Misses are in bold. Limits are those of `signoff/newslew.limits.toml`, `signoff/newslew.toml`
and the drawn blocks' limits files.

| row | limit | slow_cold_high | fast_hot_low | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- | --- |
| `dropout` | at most 300 mV | 135.3 | 135.4 | 150.2 | 120.3 |
| `undershoot` | at most 250 mV | 215.8 | **no value** | **no value** | 220.3 |
| `undershoot_stretch` (gates nothing) | at most 150 mV | **215.8** | **no value** | **no value** | **220.3** |
| `settle_rise` | at most 2 us | 0.540 | **no value** | **no value** | 0.541 |
| `settle_fall` | at most 2 us | 1.143 | **no value** | **no value** | 0.928 |
| `psrr` | at least 25 dB | 30.69 | 31.78 | 34.22 | 31.29 |
| `phase_margin_0ma` | at least 45 deg | 61.05 | 51.23 | 51.90 | 59.49 |
| `phase_margin_20ma` | at least 45 deg | 77.07 | 74.81 | 72.51 | 74.46 |
| `bias_startup` | at most 3 us | **5.83** | 0 | 0 | 0 |
| `follower_phase_margin` | at least 45 deg | 56.92 | 48.23 | 47.39 | 54.77 |
| `follower_settling` (open at slow) | at most 0.5 us | **0.969** | **0.640** | **0.688** | **0.826** |
| `evaluate_gain` | at least 10 | 11.44 | 15.71 | 17.06 | 11.04 |
| `por_release_low` | at least 1.25 V | 1.426 | 1.282 | 1.532 | **1.219** |
| `por_release_high` | at most 1.58 V | 1.545 | 1.353 | **1.616** | 1.320 |
| `por_release_delay` | at least 1.5 us | 6.08 | 2.45 | 3.60 | 3.29 |
| `por_rearm` | at least 1 | 1 | 1 | 1 | 1 |
| `por_idle` | at most 3 uA | 1.20 | 1.79 | 1.68 | 1.30 |
| `por_hysteresis` | at least 50 mV | 109.4 | 111.3 | 139.4 | 85.9 |
| `softstart_time` | at most 10 us | 6.57 | 1.43 | 2.77 | 3.99 |
| `softstart_overshoot` | at most 50 mV | 20.18 | 0.34 | 5.53 | 0.62 |
| `uvlo_trip_low` | at least 2.15 V | 2.199 | 2.197 | 2.197 | 2.199 |
| `uvlo_trip_high` | at most 2.3 V | 2.199 | 2.197 | 2.197 | 2.199 |
| `amp_follower` margin (error_amp's `follower_phase_margin`) | at least 45 deg | 55.42 | 50.71 | 48.91 | 55.27 |
| `dnl` (trim_dac's row, nominal) | at most 0.5 LSB | 0.058 | 0.011 | 0.012 | 0.011 |
| `rest_boost` (dynamic_bias's row, nominal) | at most 0.1 uA | 2.1e-7 | 6.6e-5 | 5.6e-7 | 2.7e-6 |

"No value" means that signoff voided the run, here because the load-step script stopped (see
below). The comparator's two stretch rows read 1 and 0 (correct decisions) at every crossing.

## Block benches without rows

| bench | figure | slow_cold_high | fast_hot_low | slow_passives_low | fast_passives_high |
| --- | --- | --- | --- | --- | --- |
| `comparator_block` | decides +1 mV and -1 mV correctly | yes | yes | yes | yes |
| | clock to output (ns) | 8.12 | 3.51 | 5.89 | 4.21 |
| | idle VDDL current (nA) | 0.51 | 1.27 | 0.47 | 0.48 |
| `level_shifter_block` | delay (ns) | 4.68 | 5.45 | 4.45 | 3.70 |
| | swing (V) | 5.5 | 2.3 | 3.3 | 3.3 |
| | powers up calibrating, VIN first and VDDL first | yes | yes | yes | yes |
| | idle current (nA) | 0.04 | 0.61 | 0.02 | 0.05 |
| `bias_gen_block` | ib_amp (uA) | 0.767 | 1.341 | 1.190 | 0.869 |
| | ib_amp spread, VIN 2.1 to 5.5 V (%) | 0.38 | 0.21 | 0.24 | 0.28 |
| | supply current (uA) | 2.19 | 3.80 | 3.36 | 2.47 |
| `switch_conductance` | fb to inp at 1.2 V, gate 2.2 V (uS) | 102 | 287 | 141 | 285 |
| | cal_out to inn at 1.2 V, gate 2.2 V (uS) | 110 | 297 | 150 | 297 |
| | cal_out to inn, lowest over 0 to 1.4 V, gate 2.2 V (uS) | 2.85 | 101 | 11.4 | 57.9 |
| `dac` | full scale (nA) | 515 | 485 | 483 | 486 |
| `dyn_rest` | trip, boost 1 uA (mV) | 46.8 | 46.7 | 43.6 | 42.4 |
| `uvlo` | VREF dip from kickback (mV) | 76.7 | 123 | 96.4 | 105 |
| `iq` | VIN current at no load (uA), for reference only (row at tt, 80 uA) | 33.2 | 48.3 | 45.7 | 35.0 |

The switch bench drives its gates at 2.2 and 2.3 V whatever the corner, so its slow_cold_high
figures are those of the slow corner (ss, -20 C), where the switches are weakest.
`uvlo` ramps VIN itself from 2.05 to 2.4 V, so only the process, temperature and rail of a
crossing reach it.

## Failures

Every miss and every run that gave no value, with the note that holds its cause and the
proposed mend:

| bench | crossing | what was seen | note |
| --- | --- | --- | --- |
| `biasstart` | slow_cold_high | `settle_us` 5.83 us against 3 us. On the 10 us ramp to 5.5 V the start node cannot follow VIN, the kick stays on and `ib_amp` is 6.5 to 9% high until the ramp ends. | `doc/notes/crossing_bias_startup.md` |
| `por` | fast_passives_high | Release at 1.219 V on the 1 ms ramp, against at least 1.25 V. The comparator and level shifter still work at 1.2 V there. | `doc/notes/crossing_por_release.md` |
| `por` | slow_passives_low | Release at 1.616 V on the 1 us ramp, against at most 1.58 V (1.609 V with a 1.62 V rail). The trip weighs a poly resistor against an NMOS, and the crossings add the two spreads. | `doc/notes/crossing_por_release.md` |
| `loadstep` | fast_hot_low, slow_passives_low | No value. After the falling edge VOUT stays 40 to 52 mV low for about 6 us, and the settling script finds no settled level and stops. At the other two crossings (and at tt) VOUT ends the run 7 to 30 mV low. At fast_hot_low the trim DAC's new gate line was seen to rise quickly at 20 mA and fall slowly after it, and the DAC then pulls both folding nodes down to the tail. Not a crossing effect, because tt shows it too. | `doc/notes/crossing_loadstep_recovery.md` |
| `follower` | all four | `follower_settling` 0.64 to 0.97 us against 0.5 us. The row is already open at the slow corner. | `doc/notes/crossing_follower_limit_cycle.md` |
| `loadstep` | slow_cold_high, fast_passives_high | `undershoot_stretch` 216 and 220 mV against 150 mV. A stretch row, which gates nothing, and missed at the corners too. | none |

Every other row was met at every crossing, and every block bench without a row showed its
block working (the tables above).

Note that at 17:10 UTC the working tree already held uncommitted edits toward two of these
mends (three XS1 units in bias_gen, and the biaser held off while `cal` is high), together
with other work on the input switches, the trim DAC and the top level. It was not run as a
whole. The last benches of one earlier pass (16:45 UTC) picked up the calibration mend while
it was being made, and there the follower, no longer boosted, was still slewing at the end of
its 1.5 us phase at fast_passives_high (`evaluate_gain` 8.24 against 10). The follower note
has the figures.

## Seen in earlier passes

The afternoon's earlier passes ran in the working tree while other designers were changing it.
Their figures are not in the tables, but three things seen there are worth a look:

- The calibration follower at slow_passives_low, with the error amplifier extracted and the
  dynamic biaser as its schematic, went into a limit cycle of 0.33 us that never settled
  (`follower_settle_us` 1.50 us, `eval_gain` 648 and then -10.8). At 1f0df56 it settles there,
  both with the extracted core (0.69 us) and with every block as its schematic (0.46 us), so
  the margin is thin (`doc/notes/crossing_follower_limit_cycle.md`).
- `loadstep` at fast_hot_low printed `settle_fall_us` of 2.14 and 2.06 us (against 2 us) with
  the schematic biaser and the trim DAC before 1abec03. VOUT undershot by 39 mV after the
  falling edge's overshoot and rang once more. The extracted biaser at 1f0df56 could not be
  judged there, because of the fault above.
- In one pass the explicit operating point of `loop` at 0 mA and slow_cold_high failed (gmin
  and source stepping), ngspice fell back on a transient operating point that had no loop gain
  (-89 dB at 0.1 Hz), and the bench rightly printed no margin. The same circuit converged in a
  separate deck at 1.803 V, and at 1f0df56 every operating point of the pass converged without
  the transient fallback. The bench does not stop on a failed operating point, so it depends on
  its own checks to print nothing in such a case.

## Running it again

A pass is the command above once for each bench, from the project's root after `make layout`.
It takes about 12 minutes on two cores, most of it in `biasstart` (2.5 minutes) and `uvlo`
(2 minutes). `signoff sim` exits with 1 when a row is missed or gives no value, so a script
that runs the pass should go on to the next bench and report the status at the end.
