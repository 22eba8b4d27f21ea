# Newslew datasheet

Newslew regulates a 2.3 to 5.5 V rectified input down to 1.8 V for loads up to 20 mA, with no
capacitor beyond the 100 pF that the supplied logic brings. Every figure below names its run and
its view: the drawn core (error amplifier, dynamic biaser and trim DAC) extracted with the other
blocks as schematics, a drawn block extracted on its own, a schematic block alone, the
real-number model, or the logic's RTL.

## Pins

| pin | direction | description |
| --- | --- | --- |
| vin | supply | rectified input, 2.3 to 5.5 V |
| vss | ground | |
| vout | output | regulated 1.8 V, up to 20 mA; 100 pF on chip expected at the load |
| vref | input | 1.2 V reference; drives MOS gates, the comparators and, once calibration is over, the soft-start resistor (no DC current after start-up) |
| vddl | supply | 1.8 V logic rail (1.62 to 1.98 V) for the comparators, power-on reset and logic |
| clk | input | 1 MHz clock on VDDL levels, needed until `ready` rises |
| ready | output | high once the trim code is final and regulation has started (VDDL level) |

## Operating sequence

| step | duration | state |
| --- | --- | --- |
| power-on reset | until VDDL passes 1.36 to 1.46 V, then 2.4 to 11.9 us more | pass gate held at VIN, code 10000 |
| UVLO | until VIN passes about 2.2 V, seen twice | comparators clocked every cycle |
| settle | 2 us | both amplifier inputs on VREF |
| search | 10 us, 2 us a bit | follower, evaluate and strobe for each bit, MSB first |
| regulation | from `ready` | soft start: VOUT rises as the soft-start node falls and is within 2% of its final value 1.5 us (slow) to 5.4 us (fast) after `ready`; clocks stopped, UVLO divider off |

A low `vin_ok` after `ready` is ignored, so a VIN dip never restarts calibration. The reset
figures are those of the `por` bench at the sign-off corners below. Its delay is shortest on the
1 us VDDL ramp (2.4 to 6.2 us, the row of the table) and longest on the 1 ms ramp (5.3 to
11.9 us). At the four crossings of `doc/crossings.md` the release lay between 1.35 and 1.46 V,
and the shortest delay between 2.4 and 6.2 us.

## Characteristics

The figures come from one `signoff run signoff/newslew.toml` inside `.ci/run` on a clean clone
of commit 3fa6377 (25 December 2026). It ended SIGNOFF OPEN: 40 of the 41 gating rows were met,
and the calibration follower's settling, listed in `signoff/pending`, was missed at all three
corners (in bold below). The three rows of the drawn blocks alone come from `signoff run` of
`signoff/error_amp.toml`, `signoff/dynamic_bias.toml` and `signoff/trim_dac.toml` in the same CI
run, each of which ended SIGNOFF PASS.

Corners: tt (tt, VIN 3.3 V, 27 C, VDDL 1.8 V), slow (ss, 2.3 V, -20 C, high R and C, VDDL
1.62 V) and fast (ff, 5.5 V, 85 C, low R and C, VDDL 1.98 V). In the view column, "core
extracted" means that error_amp, dynamic_bias and trim_dac are their extracted netlists (Magic,
capacitance only) and every other block is its schematic, a mixed run that signoff labels "on
the schematic". The power-on reset and UVLO benches hold only schematic blocks (the reset alone,
and the UVLO divider with both comparators). The whole-circuit start-ups co-simulate the logic's
RTL in Icarus. A row that has no corner (RTL and the logic flow) gives its figure in the tt
column, and a row run at tt alone shows a dash at the other corners.

| parameter | condition | limit | tt | slow | fast | view |
| --- | --- | --- | --- | --- | --- | --- |
| output error after trim | \|VOUT - 1.8 V\| at 1 mA, worst of VIN 2.3, 3.3 and 5.5 V and of 30 mismatch samples | at most 15 mV | 2.67 | 3.62 | 3.19 | core extracted |
| output error, whole circuit | \|VOUT - 1.8 V\| at 1.8 kohm (1 mA) after its own start-up and trim, nominal | at most 15 mV | 1.90 | 12.62 | 2.28 | core extracted |
| trim code against a DC search | logic's code after start-up against the ideal SAR code, 3 mismatch samples | at most 1 code | 0, 0, 1 | - | - | core extracted |
| dropout | 20 mA, where VOUT is 2% low, at -20 / 85 C | at most 300 mV | 122.7 / 149.2 | 135.9 / 163.3 | 111.2 / 136.5 | core extracted |
| load-step undershoot | 0.5 to 20 mA in 500 ns, below the 0.5 mA level, code 16 | at most 250 mV (stretch goal 150 mV, missed) | 229.0 | 230.7 | 236.4 | core extracted |
| settling, rising load | from the start of the edge to within 10 mV of the 20 mA level, code 16 | at most 2 us | 0.530 | 0.582 | 0.522 | core extracted |
| settling, falling load | from the start of the edge to within 10 mV of the 0.5 mA level, code 16 | at most 2 us | 1.054 | 1.015 | 1.146 | core extracted |
| PSRR | 100 kHz, 20 mA | at least 25 dB | 32.8 | 27.1 | 34.1 | core extracted |
| phase margin | no external load | at least 45 deg | 55.7 | 61.2 | 50.6 | core extracted |
| phase margin | 20 mA | at least 45 deg | 73.5 | 79.5 | 73.1 | core extracted |
| quiescent current from VIN | no load, regulating, averaged over a transient | at most 80 uA (stretch goal 40 uA, met) | 39.4 | - | - | core extracted |
| trim time | from VIN at 2.3 V on a 10 us ramp to a final code | at most 20 us | 15.04 | 15.01 | 14.82 | core extracted |
| start-up overshoot | highest VOUT after `ready` less 1.8 V, 1.8 kohm | at most 50 mV | 2.26 | 5.91 | 2.61 | core extracted |
| soft start | from the end of calibration to within 2% of the final VOUT, 1.8 kohm | at most 10 us | 3.27 | 1.54 | 5.41 | core extracted |
| soft-start overshoot | highest VOUT after calibration less the final VOUT | at most 50 mV | 0.36 | 2.62 | 0.34 | core extracted |
| bias start-up | from VIN at 2.3 V to within 5% of the final bias, 10 us and 1 ms ramps | at most 3 us | 0 | 0 | 0 | core extracted |
| calibration follower, phase margin | `az` phase, no adaptive bias | at least 45 deg | 51.4 | 53.3 | 49.5 | core extracted |
| calibration follower, settling | from a rail to within 1 mV of the end value | at most 0.5 us | **0.83** | **1.08** | **0.65** | core extracted |
| evaluate gain | growth of the follower offset over the 1 us window, nominal | at least 10 | 17.7 | 14.1 | 18.3 | core extracted |
| evaluate gain, mismatch | lowest of 30 samples | at least 10 | 16.0 | 11.5 | 20.1 | core extracted |
| power-on reset release, lowest | VDDL ramps of 1 us, 10 us and 1 ms, first and second ramp | at least 1.25 V | 1.369 | 1.359 | 1.377 | por schematic |
| power-on reset release, highest | same ramps | at most 1.58 V | 1.403 | 1.461 | 1.450 | por schematic |
| power-on reset delay | from the level detector's release to `rst_n` high, shortest ramp | at least 1.5 us | 3.45 | 6.20 | 2.41 | por schematic |
| power-on reset re-arm | asserts as VDDL falls, releases again after 20 us at 0 V, every ramp | yes | yes | yes | yes | por schematic |
| power-on reset hysteresis | rising less falling trip, 1 ms ramp | at least 50 mV | 101.3 | 92.6 | 120.4 | por schematic |
| power-on reset current | from VDDL once released | at most 3 uA | 1.42 | 1.00 | 2.01 | por schematic |
| UVLO trip | 2 mV/us ramp, both comparators strobed at 1 MHz, VREF through 1 kohm | 2.15 to 2.3 V | 2.199 | 2.199 | 2.197 | schematic |
| MIM voltage | VIN 5.5 V with the logic rail off, waiting, follower and regulating, every block but the power-on reset, nominal (no mismatch) | at most 5 V | 3.60 | 3.79 | 4.94 | core extracted |
| g5v0d10v5 gate / drain / junction voltage | same modes | at most 5.5 / 10.5 / 5.5 V | 5.5 / 5.5 / 5.5 | 5.5 / 5.5 / 5.5 | 5.5 / 5.5 / 5.5 | core extracted |
| model load-step undershoot | model against the transistors, parameters from the same corner's block simulations | at most 20% apart | 8.56% | 6.22% | 4.70% | model against core extracted |
| logic testbench | failed checks of the self-checking bench around the model | 0 | 0 of 101 | | | RTL |
| logic reset | outputs still unknown after reset in Icarus | 0 | 0 | | | RTL |
| logic flow | routing violations, stock OpenROAD flow for sky130hd | 0 | 0 | | | RTL through OpenROAD |
| logic timing | setup / hold slack at the cell library's ss (100 C, 1.60 V, slow column) and ff (-40 C, 1.95 V, fast column) corners, 5% derate | at least 0 ns | | 100.19 / 0.195 | 100.05 / 0.111 | RTL through OpenROAD |
| amplifier alone as follower | phase margin, `cal_out` loaded as in calibration, pass device off | at least 45 deg | 52.2 | 53.0 | 50.6 | error_amp extracted |
| biaser rest boost | into the tail with both inputs at 1.2 V, worst of 30 samples | at most 0.1 uA | 0.85 pA | 0.21 pA | 32 pA | dynamic_bias extracted |
| DAC DNL | largest over the 31 steps, worst of 30 samples | at most 0.5 LSB | 0.197 | 0.232 | 0.173 | trim_dac extracted |

The worst trimmed sample is sample 30 at slow, and the dropout is highest at slow and 85 C. The
MIM voltage row holds for the nominal circuit. Under mismatch the waiting state at VIN 5.5 V can
put more than 5 V across the MIM on cal_out, so this row fails there. In
the model row the model's undershoot is 209.4, 216.4 and 225.3 mV against the transistors'
229.0, 230.7 and 236.4 mV (tt, slow, fast). The follower's settling row is open at every
corner. In its bench the follower slews from a rail on its rest current, while in the search it
starts from where the evaluate phase left `cal_out`. `signoff/pending` holds the attempts so far
and what the unsettled follower costs the search.

## Curves

Every curve comes from the CI run of commit 3fa6377 that the table quotes: the whole-circuit
curves from `signoff run signoff/newslew.toml` (core extracted, the other blocks as schematics)
and the DAC curve from `signoff run signoff/trim_dac.toml` (the extracted trim_dac alone).
`make plots RUN=build/signoff` draws them with gnuplot, each by its script in `doc/plots/`,
which takes the bench's output folder and the PNG, for example
`tclsh doc/plots/plot_psrr.tcl build/signoff/newslew/spec/psrr doc/plots/psrr.png`.

### Start-up

![Start-up at tt](plots/startup.png)

The `system` bench at tt, drawn by `plot_system.tcl`. VDDL is up at 0.5 us and VIN ramps from
0 to 3.3 V between 20 and 30 us. The comparators are clocked every cycle while the UVLO waits,
then the search strobes once every 2 us from 33.5 us. The trial code goes 16, 24, 20, 18 and
17, and the last decision clears bit 0, so the final code is 16. `ready` rises at 42.0 us,
15.0 us after VIN passed 2.3 V, and the clock is stopped from then on. VOUT lifts to 0.11 V as
`ready` rises, comes up under the soft start and stays within 2% of its final 1.8019 V from
45.3 us.

### Load step

![Load step at tt, slow and fast](plots/loadstep.png)

The `loadstep` bench at the three corners with the trim code held at 16, drawn by
`plot_loadstep.tcl`. The load goes from
0.5 to 20 mA at 5 us and back at 12 us with 500 ns edges (shaded), and the lower panels zoom on
the two edges. On the rising edge VOUT dips by 229 mV (tt), 231 mV (slow) and 236 mV (fast) and
is within 10 mV of its new level 0.52 to 0.58 us after the edge starts. On the falling edge it
overshoots by 201 to 236 mV (slow to fast) and is back within 10 mV after 1.01 to 1.15 us. At
fast it swings 48 mV below its final level on the way. Note that VOUT sits higher at 20 mA than
at 0.5 mA, by 3 mV at tt and fast and by 10 mV at slow.

### Loop gain

![Loop gain at 0 and 20 mA](plots/loop_gain.png)

The `loop` bench, broken at the amplifier's feedback input, with no external load (solid) and at
20 mA (dashed), drawn by `plot_loop.tcl`. The dots are the 0 dB crossings that the bench
reports, so the phase margin is the height of a dot above -180 degrees. At no load it is 55.7,
61.2 and 50.6 deg (tt, slow, fast) at 0.23 to 0.33 MHz, and at 20 mA it is 73.5, 79.5 and
73.1 deg at 2.3 to 4.9 MHz. At 20 mA the sense path closes a second loop inside the amplifier,
and the broken loop's phase sits at -180 degrees below about 100 Hz before it rises towards
-90 degrees between 100 Hz and 100 kHz. Only the phase at the crossing is judged, and the load
steps show the closed loop settling.

### Supply rejection

![PSRR at 20 mA](plots/psrr.png)

The `psrr` bench at 20 mA, drawn by `plot_psrr.tcl`. At 100 kHz, where the 25 dB minimum
applies (circle), the rejection is 32.8 dB (tt), 27.1 dB (slow) and 34.1 dB (fast). At slow,
with VIN at 2.3 V, it is flat at 37 dB up to 10 kHz, against 67 to 73 dB at 1 kHz at the other
corners. Above 3.1 MHz (slow) to 5.4 MHz (fast) it falls below 0 dB, so a ripple on VIN reaches
VOUT slightly larger, by up to 2.7 dB at 10 MHz (the end of the sweep).

### Trim error

![Trimmed output error, 30 samples a corner](plots/trim_error.png)

The `trim` bench with 30 mismatch samples at each corner, drawn by `plot_trim.tcl`. Each sample
is searched once at VIN 2.15 V, and its VOUT error at 1 mA is then read at VIN 2.3, 3.3 and
5.5 V. The bars stack these three readings in 0.5 mV bins. The worst error is 2.67 mV (tt),
3.62 mV (slow) and 3.19 mV (fast) against the 15 mV limit, and the same samples left at
mid-scale code 16 reach 16.7, 14.2 and 19.0 mV. The readings at 5.5 V sit 0.6 to 1.3 mV lower
on average than those at 2.3 and 3.3 V and spread the most, and at fast the errors lean
positive (+0.8 mV on average at 2.3 and 3.3 V). In sample 3 of every corner the follower did
not settle at the low end of the DAC, so the bench gives no low-end reach for that sample
(`reach_unsettled` in its log). The bench visits the ends after the trimmed readings, which
for that sample are within 0.68, 1.09 and 1.05 mV (tt, slow, fast).

### Trim DAC

![Trim DAC transfer and DNL](plots/dac_transfer.png)

The `dac` bench on the extracted trim_dac alone with 30 mismatch samples at each corner, drawn
by `plot_dac.tcl`. The upper panel shows the differential current of every sample against the
code, and the lower one the DNL of each step against the end-point LSB, with tt, slow and fast
side by side at each code. Over all samples the full scale is 464 to 509 nA and the LSB 15.0 to
16.4 nA. The DNL stays within 0.23 LSB (limit 0.5 LSB) and is largest at the steps to codes 16,
8 and 24, where the most units change side.

## Blocks

Sizes and nominal currents are those of the schematics in `spice/` and their comments. The
measured figures come from the CI run of commit 3fa6377: the biaser's trip (where its boost
reaches 1 uA, 40.7 mV on average over 30 samples at tt) from the dynamic_bias run, the DAC's LSB
from the trim_dac run's `dac` bench, and the reset's level, hysteresis and current, the UVLO
trip and the 1.0 uA amplifier bias from the `signoff/newslew.toml` run. The biaser's 15 mV of
boosted offset is the 30-sample figure recorded in `spice/dynamic_bias.spice`, which this run
does not measure.

| cell | contents | key sizes |
| --- | --- | --- |
| pass_device | 12 x 200/0.5 um PMOS (10 fingers each); one 20/0.5 um sense finger (1:120) whose drain a Vsg-matched PMOS pair holds near VOUT, biased with 6 uA from VOUT; Miller capacitor as two 4.4 pF MIMs in series, their middle node held midway by PMOS diode stacks | 2.2 pF |
| error_amp (drawn) | NMOS pair 20/2 in an isolated p-well (ABBA with dummies), folded cascode at 1 uA a side, diode summing nodes, cascoded push-pull output, steering to `cal_out`, adaptive bias of a quarter of the sense current into the tail and each folding source above a 12 uA dead zone, DAC reference that follows the tail | tail 1 uA at rest, 0.29 pF on `cal_out` |
| follower_load | 0.26 pF MIM on `cal_out` whose bottom plate an NMOS holds at vss while `az` is high, so the follower sees 0.55 pF and the evaluate phase about 0.3 pF | |
| dynamic_bias (drawn) | sense pair 16/1 on a 3 uA tail with unit triode loads that saturate at 2/3 of it; full boost on a rising load step, limited near 10 uA on a falling one; boost mirrors NMOS 4/1 and PMOS 4/2 units, so a boost moves the amplifier's balance by 15 mV at most | trip near 40 mV (tt) |
| trim_dac (drawn) | 31 unit sinks of 6/8 um at ib_dac/13 in one common-centroid array, steered to either folding node; the units' gate line is driven by a follower from VDDL and compensated on `ib_dac` | 7.7 nA a unit, 15.3 to 15.7 nA differential LSB (tt, 30 samples) |
| comparator | StrongARM with 25/2 input pair and NAND SR latch on VDDL; the trim comparator's reference sits behind 100 kohm and 0.29 pF, the capacitance `cal_out` has at the strobe | |
| bias_gen | cascoded weak-inversion beta multiplier with start-up | 1.0, 0.5 and 0.1 uA outputs (tt) |
| input_switch | NMOS switches in isolated p-wells, with a dummy on `cal_out` that takes back the follower switch's charge as `az` falls; soft start on the feedback side: a follower from the soft-start node (860 kohm, 5.8 pF of gate capacitors, at VIN in calibration) holds FB high and lets go | |
| level_shifter | VDDL to VIN cross-coupled shifter, powers up calibrating; `out` is a NAND of the core's node and `outb`, so an undriven core reads as calibrating | two instances |
| dac_clamp | three long PMOS diodes on `dac_ref`, which hold it below 4 V while VDDL is off | 20 pA at most in operation |
| uvlo_divider | 11 x 30 kohm res_high_po, gate capacitors on the tap, NMOS foot switch; the UVLO comparator's reference through 82 kohm and the same capacitors | trip 2.2 V |
| divider | 3 x 30 kohm res_high_po, 1472 um2 each | |
| por | level detector: an NPN pair (one unit against four) with xhigh_po resistors trips where VDDL is a Vbe plus a PTAT share, about 1.37 V; 90 to 120 mV of hysteresis and a release delay | 1.0 to 2.0 uA from VDDL |
| sar_control | SystemVerilog, simulated in Icarus through ngspice's d_cosim | |

The three drawn blocks are laid out by `layout/*.tcl` (Magic, the kit's device generators), and
`make layout-plots` draws the pictures below. In the CI run each block passed DRC and LVS.

| block | area | devices matched by LVS | extracted wiring capacitance |
| --- | --- | --- | --- |
| error_amp | 16023 um2 | 42 | 914 fF |
| dynamic_bias | 5102 um2 | 29 | 256 fF |
| trim_dac | 7833 um2 | 67 | 830 fF |

![error_amp](plots/error_amp_layout.png)

![dynamic_bias](plots/dynamic_bias_layout.png)

![trim_dac](plots/trim_dac_layout.png)
