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

### VIN ramp

The trim holds on the VIN ramps that were run, from 0 V to the final VIN in 1 us to 100 us, and
with VIN up before VDDL. In each ramp run (core extracted, logic co-simulated, 1.8 kohm and
100 pF) the final code was that of the 10 us ramp at the same corner and VIN, or one away, and
the code was final at most 15.6 us after VIN passed 2.3 V. Every run, VIN first included, left
VOUT within 2.9 mV of 1.8 V.

| VIN ramp | conditions | codes | VOUT error | trim time | run |
| --- | --- | --- | --- | --- | --- |
| 1 us | tt, slow and fast, each to 2.3 and 5.5 V | tt 16, 17; slow 17, 18; fast 15, 15 | 1.74 to 2.82 mV | 15.0 to 15.6 us | `signoff sim signoff/newslew.toml system --at ramp=1e-6` |
| 10 us | tt (3.3 V), slow (2.3 and 5.5 V), fast (5.5 V) | 16; 17, 18; 15 | 1.76 to 2.33 mV | 14.8 to 15.0 us | the CI run below |
| 100 us | slow to 5.5 V, fast to 2.3 and 5.5 V | slow 17; fast 15, 15 | 0.53 to 2.82 mV | 11.0 to 13.2 us | `signoff sim signoff/newslew.toml system --at ramp=1e-4` |
| VIN first | VIN to its corner's value in 10 us, VDDL 10 us later; tt, slow, fast | not printed | 1.64 to 2.47 mV | `ready` at 39.0 to 43.0 us | `signoff sim signoff/newslew.toml system_vin_first` (`benches/blocks/system_vin_first.sp`) |

The fast 1 us runs, the 100 us runs and the VIN-first runs were run by ngspice in the folders
that `signoff sim` prepared, without its 30-minute limit on a run. On the 100 us ramps to 5.5 V,
VIN is still rising when regulation starts, and the start-up overshoot is 41.7 mV at slow and
28.0 mV at fast (against 6.7 mV at slow on the 10 us ramp), inside the 50 mV row. The 100 us
ramp at tt and at slow to 2.3 V, and the last part of a 1 ms ramp
(`benches/blocks/system_slow_ramp.sp`), were started but not run to the end. Ramps slower than
100 us were not run.

## Characteristics

The figures come from one `signoff run signoff/newslew.toml` inside `.ci/run` on a clean clone
of commit f459df9 (25 December 2026). It ended SIGNOFF OPEN: every gating row was met but two,
both listed in `signoff/pending` (in bold below): the calibration follower's settling, missed
at all three corners, and the whole circuit's mismatch row at slow, which has no figure for its
fourth sample. The three rows of the drawn blocks alone come from `signoff run` of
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
| output error after trim | \|VOUT - 1.8 V\| at 1 mA, worst of VIN 2.3, 3.3 and 5.5 V and of 30 mismatch samples | at most 15 mV | 2.78 | 4.42 | 2.75 | core extracted |
| output error, whole circuit | \|VOUT - 1.8 V\| at 1.8 kohm (1 mA) after its own start-up and trim, nominal | at most 15 mV | 1.88 | 1.93 | 2.33 | core extracted |
| output error, whole circuit, VIN 5.5 V | as above, ss at -20 C with VIN ramped to 5.5 V (code 18) | at most 15 mV | - | 1.76 | - | core extracted |
| output error, whole circuit, mismatch | as above, 4 mismatch samples | at most 15 mV | - | **2.32, 0.81, 2.27, no figure** | - | core extracted |
| trim code against a DC search | logic's code after start-up against the ideal SAR code, 3 mismatch samples | at most 1 code | 0, 0, 1 | - | - | core extracted |
| dropout | 20 mA, where VOUT is 2% low, at -20 / 85 C | at most 300 mV | 122.5 / 149.0 | 135.7 / 163.2 | 110.9 / 136.5 | core extracted |
| load-step undershoot | 0.5 to 20 mA in 500 ns, below the 0.5 mA level, code 16 | at most 250 mV (stretch goal 150 mV, missed) | 205.5 | 205.9 | 214.1 | core extracted |
| load-step undershoot, crossings | as above, worst of VIN 2.3 and 5.5 V at -20 and 85 C | at most 250 mV | 229.6 | 240.0 | 218.0 | core extracted |
| settling, rising load | from the start of the edge to within 10 mV of the 20 mA level, code 16 | at most 2 us | 0.536 | 0.605 | 0.527 | core extracted |
| settling, falling load | from the start of the edge to within 10 mV of the 0.5 mA level, code 16 | at most 2 us | 1.003 | 0.769 | 1.139 | core extracted |
| settling, crossings | rising / falling, worst of the same crossings | at most 2 us | 0.560 / 1.178 | 0.605 / 1.164 | 0.546 / 1.139 | core extracted |
| settling, falling load, code 20 | ff, 2.3 V, -20 C, to within 10 mV of the level before the step, watched to 48 us after the edge | at most 2 us | - | - | 1.002 | core extracted |
| PSRR | 100 kHz, 20 mA | at least 25 dB | 31.5 | 26.1 | 32.8 | core extracted |
| phase margin | no external load | at least 45 deg | 60.2 | 65.2 | 55.0 | core extracted |
| phase margin | 20 mA | at least 45 deg | 75.8 | 80.9 | 75.3 | core extracted |
| quiescent current from VIN | no load, regulating, averaged over a transient | at most 80 uA (stretch goal 40 uA, met) | 39.4 | - | - | core extracted |
| trim time | from VIN at 2.3 V on a 10 us ramp to a final code | at most 20 us | 15.04 | 15.01 | 14.82 | core extracted |
| trim time, VIN 5.5 V | as above, ss at -20 C with VIN ramped to 5.5 V | at most 20 us | - | 14.82 | - | core extracted |
| start-up overshoot | highest VOUT after `ready` less 1.8 V, 1.8 kohm | at most 50 mV | 2.22 | 2.32 | 2.65 | core extracted |
| soft start | from the end of calibration to within 2% of the final VOUT, 1.8 kohm | at most 10 us | 3.35 | 1.68 | 5.46 | core extracted |
| soft-start overshoot | highest VOUT after calibration less the final VOUT | at most 50 mV | 0.34 | 0.40 | 0.32 | core extracted |
| bias start-up | from VIN at 2.3 V to within 5% of the final bias, 10 us and 1 ms ramps | at most 3 us | 0 | 0 | 0 | core extracted |
| calibration follower, phase margin | `az` phase, no adaptive bias | at least 45 deg | 51.3 | 53.0 | 49.3 | core extracted |
| calibration follower, settling | from a rail to within 1 mV of the end value | at most 0.5 us | **0.86** | **0.79** | **0.66** | core extracted |
| evaluate gain | growth of the follower offset over the 1 us window, nominal | at least 10 | 17.6 | 14.5 | 18.1 | core extracted |
| evaluate gain, mismatch | lowest of 30 samples | at least 10 | 15.8 | 11.8 | 18.9 | core extracted |
| power-on reset release, lowest | VDDL ramps of 1 us, 10 us and 1 ms, first and second ramp | at least 1.25 V | 1.369 | 1.359 | 1.377 | por schematic |
| power-on reset release, highest | same ramps | at most 1.58 V | 1.403 | 1.461 | 1.450 | por schematic |
| power-on reset delay | from the level detector's release to `rst_n` high, shortest ramp | at least 1.5 us | 3.45 | 6.20 | 2.41 | por schematic |
| power-on reset re-arm | asserts as VDDL falls, releases again after 20 us at 0 V, every ramp | yes | yes | yes | yes | por schematic |
| power-on reset hysteresis | rising less falling trip, 1 ms ramp | at least 50 mV | 101.3 | 92.6 | 120.4 | por schematic |
| power-on reset current | from VDDL once released | at most 3 uA | 1.42 | 1.00 | 2.01 | por schematic |
| UVLO trip | 2 mV/us ramp, both comparators strobed at 1 MHz, VREF through 1 kohm | 2.15 to 2.3 V | 2.199 | 2.199 | 2.197 | schematic |
| MIM voltage | VIN 5.5 V with the logic rail off, waiting, follower and regulating, every block but the power-on reset, nominal (no mismatch) | at most 5 V | 2.75 | 2.75 | 4.95 | core extracted |
| g5v0d10v5 gate / drain / junction voltage | same modes | at most 5.5 / 10.5 / 5.5 V | 5.5 / 5.5 / 5.5 | 5.5 / 5.5 / 5.5 | 5.5 / 5.5 / 5.5 | core extracted |
| model load-step undershoot | model against the transistors, parameters from the same corner's block simulations | at most 20% apart | 12.89% | 10.28% | 7.45% | model against core extracted |
| logic testbench | failed checks of the self-checking bench around the model | 0 | 0 of 101 | | | RTL |
| logic reset | outputs still unknown after reset in Icarus | 0 | 0 | | | RTL |
| logic flow | routing violations, stock OpenROAD flow for sky130hd | 0 | 0 | | | RTL through OpenROAD |
| logic timing | setup / hold slack at the cell library's ss (100 C, 1.60 V, slow column) and ff (-40 C, 1.95 V, fast column) corners, 5% derate | at least 0 ns | | 100.19 / 0.195 | 100.05 / 0.111 | RTL through OpenROAD |
| amplifier alone as follower | phase margin, `cal_out` loaded as in calibration, pass device off | at least 45 deg | 52.2 | 53.0 | 50.6 | error_amp extracted |
| biaser rest boost | into the tail with both inputs at 1.2 V, worst of 30 samples | at most 0.1 uA | 0.84 pA | 0.21 pA | 32 pA | dynamic_bias extracted |
| DAC DNL | largest over the 31 steps, worst of 30 samples | at most 0.5 LSB | 0.280 | 0.328 | 0.214 | trim_dac extracted |

The worst trimmed sample is sample 20 at slow, and the dropout is highest at slow and 85 C. The
MIM voltage row holds for the nominal circuit. Under mismatch the waiting state at VIN 5.5 V can
put more than 5 V across the MIM on cal_out, so this row fails there. In the model row the
model's undershoot is 179.0, 184.7 and 198.1 mV against the transistors' 205.5, 205.9 and
214.1 mV (tt, slow, fast). Two rows are open. The follower's settling row is open at every
corner. In its bench the follower slews from a rail on its rest current, while in the search it
starts from where the evaluate phase left `cal_out`. In the whole circuit's mismatch row, sample
4 at slow has no figure: the DC search that the same command runs for the code distance falls
back to ngspice's transient op at two operating points, and the command then voids the sample.
Its start-up alone, read by `benches/system_post.tcl` from that run's waveforms, gives code 23
and 1.94 mV. `signoff/pending` holds both, with the follower's attempts so far and what the
unsettled follower costs the search.

The load-step rows hold code 16. Held at codes 0, 8, 20 and 31 (`signoff sim
signoff/newslew.toml loadstep_trimmed --at code=...` at every crossing of tt, slow and fast with
VIN 2.3 and 5.5 V and -20 and 85 C, 48 runs, not part of CI), the DAC's reference came back to
rest after every step: from 4 us after the falling edge to 48 us after it the DAC's gate line
moved by at most 0.64 mV and VOUT by at most 0.67 mV. Those runs hold a nominal part at each
code, so its inputs rest apart by the DAC's whole offset (23 to 40 mV at code 0), near the
biaser's trip. There the falling-edge settling reaches 2.18 us (tt) and 2.72 us (slow) at code
0 and VIN 5.5 V, and the undershoot 266.1 mV at code 0 and 252.5 mV at code 8 (slow, 2.3 V,
85 C). A part that the trim leaves at code 0 has its inputs together. Three such parts, made by
shifting the threshold of the input device XMI1 until code 0 regulates at the code-16 level,
settled in 1.04 to 1.96 us with 177 to 219 mV of undershoot at the three worst of those
conditions. These were single runs of hand-edited decks, and no bench holds such a part yet
(`signoff/pending`).

## Curves

Every curve comes from the CI run of commit f459df9 that the table quotes: the whole-circuit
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
45.4 us.

### Load step

![Load step at tt, slow and fast](plots/loadstep.png)

The `loadstep` bench at the three corners with the trim code held at 16, drawn by
`plot_loadstep.tcl`. The load goes from
0.5 to 20 mA at 5 us and back at 12 us with 500 ns edges (shaded), and the lower panels zoom on
the two edges. On the rising edge VOUT dips by 205 mV (tt), 206 mV (slow) and 214 mV (fast) and
is within 10 mV of its new level 0.53 to 0.60 us after the edge starts. On the falling edge it
overshoots by 190 to 213 mV (slow to fast) and is back within 10 mV after 0.77 to 1.14 us. At
fast it swings 29 mV below its final level on the way. Note that VOUT sits higher at 20 mA than
at 0.5 mA, by 3 mV at tt and fast and by 10 mV at slow.

### Loop gain

![Loop gain at 0 and 20 mA](plots/loop_gain.png)

The `loop` bench, broken at the amplifier's feedback input, with no external load (solid) and at
20 mA (dashed), drawn by `plot_loop.tcl`. The dots are the 0 dB crossings that the bench
reports, so the phase margin is the height of a dot above -180 degrees. At no load it is 60.2,
65.2 and 55.0 deg (tt, slow, fast) at 0.20 to 0.30 MHz, and at 20 mA it is 75.8, 80.9 and
75.3 deg at 2.0 to 4.3 MHz. At 20 mA the sense path closes a second loop inside the amplifier,
and the broken loop's phase sits at -180 degrees below about 100 Hz before it rises towards
-90 degrees between 100 Hz and 100 kHz. Only the phase at the crossing is judged, and the load
steps show the closed loop settling.

### Supply rejection

![PSRR at 20 mA](plots/psrr.png)

The `psrr` bench at 20 mA, drawn by `plot_psrr.tcl`. At 100 kHz, where the 25 dB minimum
applies (circle), the rejection is 31.5 dB (tt), 26.1 dB (slow) and 32.8 dB (fast). At slow,
with VIN at 2.3 V, it is flat at 39 to 40 dB up to 10 kHz, against 67 to 72 dB at 1 kHz at the
other corners. Above 3.2 MHz (slow) to 5.6 MHz (fast) it falls below 0 dB, so a ripple on VIN
reaches VOUT slightly larger, by up to 2.4 dB at 10 MHz (the end of the sweep).

### Trim error

![Trimmed output error, 30 samples a corner](plots/trim_error.png)

The `trim` bench with 30 mismatch samples at each corner, drawn by `plot_trim.tcl`. Each sample
is searched once at VIN 2.15 V, and its VOUT error at 1 mA is then read at VIN 2.3, 3.3 and
5.5 V. The bars stack these three readings in 0.5 mV bins. The worst error is 2.78 mV (tt),
4.42 mV (slow) and 2.75 mV (fast) against the 15 mV limit, and the same samples left at
mid-scale code 16 reach 16.7, 14.2 and 19.0 mV. The readings at 5.5 V sit 0.6 to 1.3 mV lower
on average than those at 2.3 and 3.3 V and spread the most, and at fast the errors lean
positive (+0.6 mV on average at 2.3 and 3.3 V). In 12 (tt), 12 (slow) and 14 (fast) of the 30
samples the follower did not settle at one end of the DAC, so the bench gives no reach at that
end for them (`reach_unsettled` in its log). At an end of the DAC the follower's inputs sit about 25 mV
apart, above the biaser's trip in its lowest samples (15.3 mV at slow, 30 samples); the
unsettled ends were not traced one by one. The bench visits the ends after the trimmed
readings, which it does not change.

### Trim DAC

![Trim DAC transfer and DNL](plots/dac_transfer.png)

The `dac` bench on the extracted trim_dac alone with 30 mismatch samples at each corner, drawn
by `plot_dac.tcl`. The upper panel shows the differential current of every sample against the
code, and the lower one the DNL of each step against the end-point LSB, with tt, slow and fast
side by side at each code. Over all samples the full scale is 465 to 565 nA and the LSB 15.0 to
18.2 nA, the highest at fast (17.3 to 18.2 nA), where the precharge diode XPC may still
conduct from VDDL into `ib_dac` (not traced). The DNL stays within 0.33 LSB (limit 0.5 LSB) and is largest at the steps
to codes 16, 8 and 24, where the most units change side.

## Blocks

Sizes and nominal currents are those of the schematics in `spice/` and their comments. The
measured figures come from the CI run of commit f459df9: the biaser's trip (where its boost
reaches 1 uA, 36.3 mV on average over 30 samples at tt) from the dynamic_bias run, the DAC's LSB
from the trim_dac run's `dac` bench, and the reset's level, hysteresis and current, the UVLO
trip and the 1.0 uA amplifier bias from the `signoff/newslew.toml` run. The biaser's 15 mV of
boosted offset is the 30-sample figure recorded in `spice/dynamic_bias.spice`, which this run
does not measure.

| cell | contents | key sizes |
| --- | --- | --- |
| pass_device | 12 x 200/0.5 um PMOS (10 fingers each); one 20/0.5 um sense finger (1:120) whose drain a Vsg-matched PMOS pair holds near VOUT, biased with 6 uA from VOUT; Miller capacitor as two 5.3 pF MIMs in series, their middle node held midway by PMOS diode stacks | 2.64 pF |
| error_amp (drawn) | NMOS pair 20/2 in an isolated p-well (ABBA with dummies), folded cascode at 1 uA a side, diode summing nodes, cascoded push-pull output, steering to `cal_out`, adaptive bias of a quarter of the sense current into the tail and each folding source above a 12 uA dead zone, DAC reference that follows the tail | tail 1 uA at rest, 0.29 pF on `cal_out` |
| follower_load | 0.26 pF MIM on `cal_out` whose bottom plate an NMOS holds at vss while `az` is high, so the follower sees 0.55 pF and the evaluate phase about 0.3 pF | |
| dynamic_bias (drawn) | sense pair 16/1 on a 3 uA tail with 0.5/2 um triode load units that saturate at 2/3 of it; full boost on a rising load step, limited near 8 uA on a falling one; boost mirrors NMOS 4/1 and PMOS 4/2 units, so a boost moves the amplifier's balance by 15 mV at most | trip near 36 mV (tt, mean of 30 samples) |
| trim_dac (drawn) | 31 unit sinks of 6/8 um at ib_dac/13 in one common-centroid array, steered to either folding node; the units' gate line is driven by a four-finger follower from VDDL and pulled down by 14 diode-connected 6/1 um devices at the array rows' ends; `ib_dac` is compensated by 0.2 pF and precharged from VDDL through a PMOS diode; the pull-down's current follows the load, so the analog part draws 0.66 uA from VDDL at 0.5 mA and 21.4 uA at 20 mA (the `loadstep_trimmed` deck at tt, 2.3 V, -20 C, code 20, with the VDDL current averaged over 4 to 5 us and 10 to 12 us) | 7.7 nA a unit, 15.3 to 15.8 nA differential LSB (tt, 30 samples) |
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
| dynamic_bias | 4873 um2 | 29 | 237 fF |
| trim_dac | 7659 um2 | 84 | 866 fF |

![error_amp](plots/error_amp_layout.png)

![dynamic_bias](plots/dynamic_bias_layout.png)

![trim_dac](plots/trim_dac_layout.png)
