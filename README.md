# Newslew

Newslew is a capacitor-less 1.8 V low-dropout regulator for the rectified input of a SKY130
wireless-power receiver. It runs from VIN = 2.3 to 5.5 V over -20 to 85 C, supplies up to 20 mA
into 100 pF of on-chip capacitance, trims its error amplifier's offset with a 5-bit SAR search
at start-up, and answers digital load steps with a dynamic current biaser after Jeong and Cho
("Slew-Rate Enhanced Low-Dropout Regulator by Dynamic Current Biasing", Section II.2). Nearly every
analog device is a g5v0d10v5 transistor, resistors are res_high_po and capacitors MIM; the
power-on reset adds NPN transistors, xhigh_po resistors and native NMOS cascodes. The
1.2 V reference, a 1 MHz clock and a 1.8 V logic rail (VDDL) come from the chip.

```
 VREF ─┬──────────────┐                  VIN ──────────────┬───────────────┐
       │ ┌────────────┐ inp ┌────────────────┐  gate ┌─────┴──────┐        │
 FB ───┼─┤input_switch├────►│   error_amp    ├──────►│pass_device │ sense ─┘ adaptive bias
       │ │ soft start ├────►│ fold ◄ trim_dac│       │+ Cc 2.64 pF│
       │ └─────▲──────┘ inn │ tail ◄ dynamic │       └─────┬──────┘
       │       │ cal, az    │ cal_out ───────┼──┐          VOUT ── load, 100 pF
       │  level_shifter x2  └────────────────┘  ▼          │
       │       ▲                 trim ┌──────────┐ comparator ┌┴──────┐
 CLK ──┼──► sar_control (VDDL) ──────►│ trim_dac │    │       │divider│──► FB
       │       ▲  rst_n ◄── por       └──────────┘    ▼       └───────┘
       │       └── vin_ok ◄── comparator ◄── uvlo_divider ◄── VIN       bias_gen ─► all
```

## Results

Figures are from one `signoff run` of every configuration, inside `.ci/run` on a clean clone of
commit f459df9 (25 December 2026). In every bench of `signoff/newslew.toml` the three drawn
blocks (`error_amp`, `dynamic_bias`, `trim_dac`) are their extracted netlists (Magic,
capacitance only) and every other block is its schematic with wire-load estimates; signoff
labels such a mixed run "on the schematic". Corners: tt (3.3 V, 27 C), slow (ss, 2.3 V, -20 C,
high R and C) and fast (ff, 5.5 V, 85 C, low R and C). Rows hold at every corner unless the row
says otherwise.

| row | limit | result | worst at | status | bench |
| --- | --- | --- | --- | --- | --- |
| dropout at 20 mA | at most 300 mV | 163 mV | slow, 85 C | met | `dropout` |
| output after trim, 1 mA, 2.3 to 5.5 V, 30 samples a corner | at most 15 mV | 4.4 mV | slow | met | `trim` |
| undershoot, 0.5 to 20 mA in 500 ns, code 16 | at most 250 mV | 214 mV (tt 205, slow 206) | fast | met | `loadstep` |
| undershoot at VIN 2.3 and 5.5 V, -20 and 85 C, code 16 (project row) | at most 250 mV | 240 mV | slow, 2.3 V, 85 C | met | `loadstep` |
| settling after the rising / falling edge, code 16 | at most 2 us | 0.60 / 1.14 us | slow / fast | met | `loadstep` |
| settling at the same crossings (project rows) | at most 2 us | 0.60 / 1.18 us | slow, -20 C / tt, 85 C | met | `loadstep` |
| settling after the falling edge at code 20, watched for 48 us (project row) | at most 2 us | 1.00 us | ff, 2.3 V, -20 C | met | `loadstep_trimmed` |
| PSRR at 100 kHz, 20 mA | at least 25 dB | 26.1 dB (tt 31.5, fast 32.8) | slow | met | `psrr` |
| phase margin at 0 / 20 mA | at least 45 deg | 55.0 / 75.3 deg | fast | met | `loop` |
| quiescent current, tt | at most 80 uA | 39.4 uA | tt | met | `iq` |
| trim code final after VIN passes 2.3 V | at most 20 us | 15.0 us | tt | met | `system` |
| whole circuit at tt / every corner, 1 mA | at most 15 mV | 1.9 / 2.3 mV | fast | met | `system` |
| whole circuit at slow with VIN 5.5 V: error / trim time (project rows) | at most 15 mV / 20 us | 1.8 mV / 14.8 us | slow | met | `system` |
| whole circuit under mismatch at slow, 4 samples (project row) | at most 15 mV | 2.3 mV in samples 1 to 3; no figure for sample 4 | slow | open | `system_mismatch` |
| bias start-up, 10 us and 1 ms ramps | at most 3 us | 0 us | every corner | met | `biasstart` |
| model against transistors, load-step undershoot | at most 20% | 12.9% (slow 10.3, fast 7.5) | tt | met | `model` |
| logic bench around the model / unknown outputs after reset | 0 / 0 | 0 of 101 checks / 0 | RTL | met | `logic` |
| OpenROAD flow: violations, setup / hold slack slow, fast | 0, at least 0 ns | 0; 100.2 / 0.195 ns, 100.1 / 0.111 ns | | met | `flow` |
| start-up overshoot (project row) | at most 50 mV | 2.6 mV | fast | met | `system` |
| logic's code against a DC search, 3 samples at tt (project row) | at most 1 code | 1 | tt | met | `system_mismatch` |
| follower phase margin (project row) | at least 45 deg | 49.3 deg | fast | met | `follower` |
| follower settling from a rail (project row) | at most 0.5 us | 0.86 us | tt | open | `follower` |
| evaluate gain, nominal / under mismatch (project rows) | at least 10 | 14.5 / 11.8 | slow | met | `follower`, `trim` |
| soft start to 2% / overshoot (project rows) | at most 10 us / 50 mV | 5.46 us / 0.4 mV | fast / slow | met | `softstart` |
| power-on reset level, delay, re-arm, idle, hysteresis (project rows) | 1.25 to 1.58 V, 1.5 us, 3 uA, 50 mV | 1.36 to 1.46 V, 2.41 us, 2.0 uA, 93 mV | slow, fast | met | `por` |
| UVLO trip on a slow ramp (project rows) | 2.15 to 2.3 V | 2.197 to 2.199 V | every corner | met | `uvlo` |
| device ratings at VIN 5.5 V, nominal (project rows) | MIM 5 V, gate 5.5 V, drain 10.5 V | MIM 4.95 V, gate 5.5 V, drain 5.5 V | fast | met | `ratings` |
| follower phase margin, amplifier alone (drawn block) | at least 45 deg | 50.6 deg | fast | met | `amp_follower` |
| biaser rest boost, 30 samples (drawn block) | at most 0.1 uA | below 0.0001 uA | fast | met | `dyn_rest` |
| DAC largest DNL, 30 samples (drawn block) | at most 0.5 LSB | 0.33 LSB | slow | met | `dac` |
| undershoot, stretch | at most 150 mV | 214 mV | fast | missed (gates nothing) | `loadstep` |
| quiescent current, stretch | at most 40 uA | 39.4 uA | tt | met | `iq` |

The ratings rows hold for the nominal circuit. Under mismatch the waiting state at VIN 5.5 V can
put more than 5 V across the MIM on cal_out, so the MIM row fails there.

The three drawn blocks pass DRC in both decks and LVS, and the planted layout fault (the input
pair drawn without its isolated p-well) is caught by LVS. The three planted faults of
`signoff/newslew.toml` are caught in the same run: the pass array drawn at l=1 um (it moves the
model's pass_k) leaves `dropout` without a dropout point at slow and -20 C, the divider's middle
unit wired to vss leaves it without one at every corner, and the SAR decision on the wrong
comparator polarity fails the logic bench with 18 failed checks. The model figures come from the
model bench at each corner, with parameters from block simulations of the same corner. Two rows
are open and stand in `signoff/pending`, which CI prints: the calibration follower's settling
from a rail, with its three attempts, and the slow corner's fourth mismatch sample of the whole
circuit, whose DC search (the reference for the code distance, run in the same command) falls
back to ngspice's transient op at two operating points, so the command gives that sample no
figure; its start-up alone gives code 23 and 1.94 mV. The trim holds on VIN ramps of 1 to
100 us and with VIN up before VDDL (datasheet, VIN ramp).

## Using it

Two commands do everything from a fresh clone:

| command | what it does |
| --- | --- |
| `make` | builds the logic and the drawn core, runs the whole circuit at tt (`signoff sim signoff/newslew.toml system --corner tt`) and draws VIN, VDDL, VOUT, the trim code, `ready` and `comp_clk` into `build/system_tt.png` |
| `make test` | builds everything from source (logic and layout), runs the project's own tests (`tests/run`) and then `signoff run` on every configuration in `signoff/`: the three drawn blocks, then the whole circuit |

Other targets: `make layout` draws `error_amp`, `dynamic_bias` and `trim_dac` into
`build/layout/` with Magic, `make layout-plots` renews their pictures in `doc/plots/`,
`make blocks` runs every block bench at the three corners into `build/blocks/`, and
`make crossings` runs each block's shortest bench at the four crossings of the specification's
ranges (`crossings/newslew.toml`, outside CI; the last run is recorded in `doc/crossings.md`).
`make CORNER=slow` runs the main job at another corner. `make flow` takes `sar_control` through the
stock OpenROAD flow for sky130hd into `build/flow/` and prints the `flow` bench's figures, in about
two minutes on two cores. `make model-corners RUN=<run> COMMIT=<commit>` writes the model's parameters of each corner
(`model/corners/`) from a complete sign-off run, `make trim-record` runs the model's trim search
over 1200 offsets at those parameters and writes `doc/trim_record.md`, and `make plots
RUN=<run>` redraws the datasheet's curves in `doc/plots/` from the same run (all outside CI).

The project needs the sign-off command `signoff`, which holds every figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`. It also needs ngspice 45 (with its Icarus
co-simulation library), Icarus Verilog, Magic and KLayout with the SKY130 PDK in `$PDK_ROOT`,
the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD and Yosys,
tclsh 8.6 and, for the picture that `make` draws, gnuplot (checked before the run starts).

CI (`.ci/run`) installs what it needs and runs `make test`. On 25 December 2026 it took 3836 s (64 minutes) on an 8-core machine, on a clean clone of commit f459df9, and ended SIGNOFF OPEN with 400 of 400 own tests passing. Two to four other simulations of the project shared the machine for most of that run; the time on an idle machine was not measured. Most of the time goes to the trim bench (90 samples) and to twelve co-simulated start-ups of 10 to 15 minutes each (three at the corners, one at slow with VIN 5.5 V, three mismatch samples at tt and four at slow), in parallel.

## Design

The pass device (2400/0.5 um PMOS) carries a 2.64 pF Miller capacitor from its gate to VOUT, so
the dominant pole is the gate and the second pole is gm(pass)/CL. The divider's 20 uA and 6 uA
drawn by the sense bias are the minimum load, which keeps the phase margin at no load above 45
degrees. One 20 um finger of the pass device is the sense device (1:120 in the same model bin),
and a Vsg-matched PMOS pair holds its drain near VOUT, so it copies the pass current at any VIN.
A quarter of its current goes into the amplifier's tail and into each folding source, so the
loop's bandwidth grows with load at no cost at rest. The first 12 uA of sense current (1.4 mA of
load) is sunk by a dead zone, so the amplifier at the 1 mA trim load runs as it did while
calibrating.

The error amplifier is an NMOS-input folded cascode whose two branches end in diode-connected
summing nodes. These drive a cascoded push-pull output, NMOS from one branch and PMOS through a
mirror from the other, so the pass gate swings from rail to rail. The dynamic biaser is a second
input pair with triode PMOS loads. At rest both loads stay in triode and the biaser adds nothing.
Past about 40 mV of input difference one load saturates, its drain falls and a boost goes into
the tail and, equally, into both folding sources; on a falling load step the boost is limited.

At start-up the logic holds the pass gate at VIN, steers the amplifier's own output devices to
`cal_out` and runs a 5-bit search on a current DAC at the folding nodes. Each bit has a follower
phase (`inn` on `cal_out`), 1 us of evaluate with both inputs on VREF and a strobe of the
StrongARM comparator, whose reference input sits behind the same capacitance as `cal_out` so its
kickback is common to both inputs. `cal_out` carries 0.55 pF while the follower settles and
0.29 pF while it integrates, because a switched part of its load is let go as `az` falls. The DAC's units are one common-centroid array
whose gate line a follower drives and diodes at the rows' ends pull down, and its reference node
is precharged from VDDL, so the reference has settled by the first decision and comes back to
rest after a load step. When the code is final a follower
that held the feedback node high lets go as the soft-start node falls, so VOUT rises under the
loop with both amplifier inputs near 1.2 V, and the clocks stop.

The power-on reset releases on a VDDL level near 1.37 V, set by an NPN pair and resistor ratios,
plus a few microseconds, and the UVLO comparator's reference sits behind the tap's own
impedance, so it trips near 2.2 V with both comparators strobing.

More detail is in `doc/datasheet.md`, the design review in `doc/design_review.rst`, the
crossings run in `doc/crossings.md`, and each design failure met so far in `doc/notes/`.

## Files

| folder | contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a file, the top level `newslew.spice` and the logic wrapper `sar_control.spice` |
| `rtl/` | `sar_control.sv`, the start-up sequencer and SAR register, and `clock_gate.sv`, the gate that stops `comp_clk` and the logic's own clock at `ready` |
| `model/` | the real-number model `newslew.sv` around the logic, its parameters (`model/README.md`), the corner files generated from a sign-off run and the generators of those files and of the trim record |
| `tb/` | SystemVerilog testbenches of the model and the logic, run in Icarus: the logic's self-checking testbench, its reset test and the trim sweep among them |
| `flow/` | the OpenROAD flow's configuration, constraints and run script for `sar_control` |
| `benches/` | ngspice decks of the specification's rows, the trim command bench and the post-processing in Tcl; `benches/blocks/` holds the block benches |
| `layout/` | Magic Tcl scripts of the drawn core (`error_amp`, `dynamic_bias`, `trim_dac`) |
| `signoff/` | the configurations, the locked limits (copied unchanged) and `pending` |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `tests/` | tests of the project's own measurement code, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
