# Newslew

Newslew is a capacitor-less 1.8 V low-dropout regulator for the rectified input of a SKY130
wireless-power receiver. It runs from VIN = 2.3 to 5.5 V over -20 to 85 C, supplies up to 20 mA
into 100 pF of on-chip capacitance, trims its error amplifier's offset with a 5-bit SAR search
at start-up, and answers digital load steps with a dynamic current biaser after Jeong and Cho
("Slew-Rate Enhanced Low-Dropout Regulator by Dynamic Current Biasing", Section II.2). Every
analog device is a g5v0d10v5 transistor, resistors are res_high_po and capacitors MIM. The
1.2 V reference, a 1 MHz clock and a 1.8 V logic rail (VDDL) come from the chip.

```
 VREF ─┬──────────────┐                  VIN ──────────────┬───────────────┐
       │ ┌────────────┐ inp ┌────────────────┐  gate ┌─────┴──────┐        │
 FB ───┼─┤input_switch├────►│   error_amp    ├──────►│pass_device │ sense ─┘ adaptive bias
       │ │ soft start ├────►│ fold ◄ trim_dac│       │ + Cc 3 pF  │
       │ └─────▲──────┘ inn │ tail ◄ dynamic │       └─────┬──────┘
       │       │ cal, az    │ cal_out ───────┼──┐          VOUT ── load, 100 pF
       │  level_shifter x2  └────────────────┘  ▼          │
       │       ▲                 trim ┌──────────┐ comparator ┌┴──────┐
 CLK ──┼──► sar_control (VDDL) ──────►│ trim_dac │    │       │divider│──► FB
       │       ▲  rst_n ◄── por       └──────────┘    ▼       └───────┘
       │       └── vin_ok ◄── comparator ◄── uvlo_divider ◄── VIN       bias_gen ─► all
```

## Results

Figures are from the schematic netlists (no block is drawn yet), from the runs named in the
last column, and hold at every corner unless the row says otherwise. Corners: tt (3.3 V, 27 C),
slow (ss, 2.3 V, -20 C, high R and C) and fast (ff, 5.5 V, 85 C, low R and C).

| row | limit | result | worst at | status | run |
| --- | --- | --- | --- | --- | --- |
| dropout at 20 mA | at most 300 mV | 143 mV | slow, 85 C | met | bench `dropout` |
| output after trim, 1 mA, 2.3 to 5.5 V, 30 mismatch samples a corner | at most 15 mV | 10.0 mV | slow (tt 3.0, fast 3.2) | met | bench `trim` |
| undershoot, 0.5 to 20 mA in 500 ns | at most 250 mV | 236 mV | fast | met | bench `loadstep` |
| settling after the rising edge | at most 2 us | 0.68 us | slow | met | bench `loadstep` |
| settling after the falling edge | at most 2 us | 1.18 us | fast | met | bench `loadstep` |
| PSRR at 100 kHz, 20 mA | at least 25 dB | 23.6 dB | slow (tt 25.9, fast 27.1) | open | bench `psrr` |
| phase margin at 0 mA | at least 45 deg | 54.2 deg | fast | met | bench `loop` |
| phase margin at 20 mA | at least 45 deg | 81.3 deg | fast | met | bench `loop` |
| quiescent current, tt | at most 80 uA | 30.8 uA | tt | met | bench `iq` |
| trim code final after VIN passes 2.3 V | at most 20 us | 15.0 us | tt | met | bench `system`, whole circuit with the logic |
| whole circuit at tt, 1 mA | at most 15 mV | 1.1 mV | tt | met | bench `system` |
| whole circuit at every corner | at most 15 mV | 5.4 mV | slow | met | bench `system` |
| bias start-up, 10 us and 1 ms ramps | at most 3 us | 0 us | every corner | met | bench `biasstart` |
| start-up overshoot (project row) | at most 50 mV | 1.4 mV | fast | met | bench `system` |
| follower phase margin (project row) | at least 45 deg | 57.8 deg | fast | met | bench `follower` |
| follower settling from a rail (project row) | at most 0.5 us | 0.557 us | slow | open | bench `follower` |
| evaluate gain (project row) | at least 10 | 11.9 | slow | met | bench `follower` |
| undershoot, stretch | at most 150 mV | 236 mV | fast | missed (gates nothing) | bench `loadstep` |
| quiescent current, stretch | at most 40 uA | 30.8 uA | tt | met | bench `iq` |

Every figure is from the schematic netlists (no block is drawn or extracted yet), from one
`signoff run signoff/newslew.toml` on this tree. In that run the start-up overshoot row was not
yet judged, because its bench did not yet declare the figure as printed; the figures shown are
the ones that run printed.
The model's agreement, the logic's bench and reset test and the OpenROAD flow rows are not
built yet and stand in `signoff/pending`, as do the core's layout and the planted faults.

Open rows, with their reasons and best figures, are in `signoff/pending`, which CI prints.

## Using it

Two commands do everything from a fresh clone:

| command | what it does |
| --- | --- |
| `make` | builds the logic and the drawn core, runs the whole circuit at tt (`signoff sim signoff/newslew.toml system --corner tt`) and draws VIN, VOUT and the trim code into `build/system_tt.png` |
| `make test` | builds everything from source (logic and layout), runs the project's own tests (`tests/run`) and then `signoff run` on every configuration in `signoff/`: the three drawn blocks, then the whole circuit |

Other targets: `make layout` draws `error_amp`, `dynamic_bias` and `trim_dac` into
`build/layout/` with Magic, `make layout-plots` renews their pictures in `doc/plots/`,
`make blocks` runs every block bench at the three corners into `build/blocks/`, and
`make crossings` runs each block's shortest bench at the four crossings of the specification's
ranges (`crossings/newslew.toml`, outside CI; the last run is recorded in `doc/crossings.md`).
`make CORNER=slow` runs the main job at another corner.

The project needs the sign-off command `signoff`, which holds every figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`. It also needs ngspice 45 (with its Icarus
co-simulation library), Icarus Verilog, Magic and KLayout with the SKY130 PDK in `$PDK_ROOT`,
tclsh 8.6 and, for the picture that `make` draws, gnuplot (checked before the run starts).

CI (`.ci/run`) installs what it needs and runs `make test`. CI_TIME_LINE

## Design

The pass device (2400/0.5 um PMOS) carries a 2.2 pF Miller capacitor from its gate to VOUT, so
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
kickback is common to both inputs. The DAC's units are one common-centroid array whose gate line
a follower drives, so the reference settles before the search. When the code is final a follower
that held the feedback node high lets go as the soft-start node falls, so VOUT rises under the
loop with both amplifier inputs near 1.2 V, and the clocks stop.

The power-on reset releases on a VDDL level (1.28 to 1.55 V) plus a few microseconds, and the
UVLO comparator's reference sits behind the tap's own impedance, so it trips near 2.2 V with both
comparators strobing.

More detail is in `doc/datasheet.md`, the design review in `doc/design_review.rst`, the
crossings run in `doc/crossings.md`, and each design failure met so far in `doc/notes/`.

## Files

| folder | contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a file, the top level `newslew.spice` and the logic wrapper `sar_control.spice` |
| `rtl/` | `sar_control.sv`, the start-up sequencer, SAR register and clock gate |
| `benches/` | ngspice decks of the specification's rows, the trim command bench and the post-processing in Tcl; `benches/blocks/` holds the block benches |
| `layout/` | Magic Tcl scripts of the drawn core (`error_amp`, `dynamic_bias`, `trim_dac`) |
| `signoff/` | the configurations, the locked limits (copied unchanged) and `pending` |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `tests/` | tests of the project's own measurement code, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
