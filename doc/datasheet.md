# Newslew datasheet

Newslew regulates a 2.3 to 5.5 V rectified input down to 1.8 V for loads up to 20 mA, with no
capacitor beyond the 100 pF that the supplied logic brings. Every figure below comes from a
simulation with the drawn core (error amplifier, dynamic biaser and trim DAC) extracted and the
other blocks as schematics, and names its run.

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
| power-on reset | until VDDL passes 1.28 to 1.55 V, then 2.5 to 6 us more | pass gate held at VIN, code 10000 |
| UVLO | until VIN passes about 2.2 V, seen twice | comparators clocked every cycle |
| settle | 2 us | both amplifier inputs on VREF |
| search | 10 us, 2 us a bit | follower, evaluate and strobe for each bit, MSB first |
| regulation | from `ready` | soft start: VOUT rises as the soft-start node falls past about 2 V, 1.5 us (slow) to 6 us (fast) after `ready`; clocks stopped, UVLO divider off |

A low `vin_ok` after `ready` is ignored, so a VIN dip never restarts calibration.

## Characteristics

Each figure is the worst over the three corners unless a corner is named, from one
`signoff run signoff/newslew.toml` on a clean clone (24 December 2026), extracted core.
Corners: tt (3.3 V, 27 C), slow (ss, 2.3 V, -20 C) and fast (ff, 5.5 V, 85 C).

| parameter | condition | value | limit |
| --- | --- | --- | --- |
| output voltage error after trim | 1 mA, VIN 2.3, 3.3 and 5.5 V, 30 mismatch samples a corner | 4.4 mV worst (slow), 3.0 mV (fast), 2.9 mV (tt) | 15 mV |
| output voltage error, whole circuit | 1.8 kohm load, after its own start-up, no mismatch | 0.7 mV (tt), 12.6 mV (slow), 2.3 mV (fast) | 15 mV |
| dropout | 20 mA, -20 and 85 C | 163 mV | 300 mV |
| load-step undershoot | 0.5 to 20 mA in 500 ns | 236 mV (fast), 231 mV (slow), 229 mV (tt) | 250 mV |
| settling within 10 mV | rising / falling load edge | 0.58 / 1.15 us | 2 us |
| PSRR | 100 kHz, 20 mA | 27.1 dB (slow), 32.8 dB (tt), 34.1 dB (fast) | 25 dB |
| phase margin | 0 mA / 20 mA | 50.6 / 73.1 deg (fast) | 45 deg |
| quiescent current from VIN | no load, tt | 39.4 uA | 80 uA |
| trim time | from VIN at 2.3 V to a final code, 10 us ramp | 15.0 us | 20 us |
| start-up overshoot | after `ready` | 5.9 mV (slow) | 50 mV |
| soft start | from the end of calibration to within 2% | 1.5 us (slow) to 5.4 us (fast) | 10 us |
| calibration follower | phase margin / settling from a rail / evaluate gain | 49.5 deg / 1.07 us (slow, open) / 10.07 (slow); 7.56 in the worst mismatch sample (open) | 45 deg / 0.5 us / 10 |
| bias start-up | 10 us and 1 ms ramps | within 5% before VIN reaches 2.3 V | 3 us |
| power-on reset | VDDL level / delay after it | 1.28 to 1.55 V / 2.45 to 6.1 us | 1.25 to 1.58 V / 1.5 us |
| UVLO trip | 2 mV/us ramp, both comparators strobing | 2.197 to 2.199 V | 2.15 to 2.3 V |

## Curves

Every curve is a transistor-level simulation with the drawn core (error_amp, dynamic_bias and
trim_dac) extracted from its layout and the other blocks as schematics. The start-up, load step
and trim error come from the CI sign-off run of commit b7d49b5 (`signoff run
signoff/newslew.toml`). The loop gain, PSRR and DAC benches write their curves only since the
working tree of 25 December 2026, so those three come from runs of that tree, and the figures
they print are the same as in the CI run. Each picture is drawn with gnuplot by its script in
`doc/plots/`, which takes the bench's output folder and the PNG, for example
`tclsh doc/plots/plot_psrr.tcl build/signoff/newslew/spec/psrr doc/plots/psrr.png`.

### Start-up

![Start-up at tt](plots/startup.png)

The `system` bench at tt, drawn by `plot_system.tcl`. VDDL is up at 0.5 us and VIN ramps from
0 to 3.3 V between 20 and 30 us. The comparators are clocked every cycle while the UVLO waits,
then the search strobes once every 2 us from 33.5 us and the code goes 16, 24, 20, 18 and
finally 17. `ready` rises at 42.0 us, 15.0 us after VIN passed 2.3 V, and VOUT stays within 2%
of its final 1.7993 V from 45.3 us. The clock is stopped from `ready` on.

### Load step

![Load step at tt, slow and fast](plots/loadstep.png)

The `loadstep` bench at the three corners, drawn by `plot_loadstep.tcl`. The load goes from
0.5 to 20 mA at 5 us and back at 12 us with 500 ns edges (shaded), and the lower panels zoom on
the two edges. On the rising edge VOUT dips by 229 mV (tt), 231 mV (slow) and 236 mV (fast) and
is within 10 mV of its new level 0.52 to 0.58 us after the edge starts. On the falling edge it
overshoots by 201 to 236 mV (slow to fast) and is back within 10 mV after 1.01 to 1.15 us. At
fast it swings 48 mV below its final level on the way. Note that VOUT sits higher at 20 mA than
at 0.5 mA, by 3 mV at tt and fast and by 10 mV at slow.

### Loop gain

![Loop gain at 0 and 20 mA](plots/loop_gain.png)

The `loop` bench, broken at the amplifier's feedback input, with no external load (solid) and at
20 mA (dashed), from `signoff sim signoff/newslew.toml loop --corner tt,slow,fast -j 2`, drawn
by `plot_loop.tcl`. The dots are the 0 dB crossings that the bench reports, so the phase margin
is the height of a dot above -180 degrees. At no load it is 55.7, 61.2 and 50.6 deg (tt, slow,
fast) at 0.23 to 0.33 MHz, and at 20 mA it is 73.5, 79.5 and 73.1 deg at 2.3 to 4.9 MHz. At
20 mA the sense path closes a second loop inside the amplifier, and the broken loop's phase sits
at -180 degrees below about 100 Hz before it rises towards -90 degrees between 1 and 100 kHz.
Only the phase at the crossing is judged, and the load steps show the closed loop settling.

### Supply rejection

![PSRR at 20 mA](plots/psrr.png)

The `psrr` bench at 20 mA, from `signoff sim signoff/newslew.toml psrr --corner tt,slow,fast
-j 2`, drawn by `plot_psrr.tcl`. At 100 kHz, where the 25 dB minimum applies (circle), the
rejection is 32.8 dB (tt), 27.1 dB (slow) and 34.1 dB (fast). At slow, with VIN at 2.3 V, it is
flat at 37 dB up to 10 kHz, against 67 to 73 dB at 1 kHz at the other corners. Above 3 to 6 MHz
it falls below 0 dB, so a ripple on VIN reaches VOUT slightly larger, by up to 2.7 dB at 10 MHz
(the end of the sweep).

### Trim error

![Trimmed output error, 30 samples a corner](plots/trim_error.png)

The `trim` bench with 30 mismatch samples at each corner, drawn by `plot_trim.tcl`. Each sample
is searched once at VIN 2.15 V, and its VOUT error at 1 mA is then read at VIN 2.3, 3.3 and
5.5 V. The bars stack these three readings in 0.5 mV bins. The worst error is 2.15 mV (tt),
4.43 mV (slow) and 3.33 mV (fast) against the 15 mV limit, and the same samples left at
mid-scale code 16 reach 18.3, 15.9 and 20.5 mV. The readings at 5.5 V spread the most, and at
fast the errors lean positive (+1.6 mV on average at 2.3 and 3.3 V).

### Trim DAC

![Trim DAC transfer and DNL](plots/dac_transfer.png)

The `dac` bench on the extracted trim_dac alone with 30 mismatch samples at each corner, from
`signoff sim signoff/trim_dac.toml dac --corner tt,slow,fast -j 2`, drawn by `plot_dac.tcl`. The
upper panel shows the differential current of every sample against the code, and the lower one
the DNL of each step against the end-point LSB, with tt, slow and fast side by side at each code.
Over all samples the full scale is 464 to 509 nA and the LSB 15.0 to 16.4 nA. The DNL stays
within 0.23 LSB (limit 0.5 LSB) and is largest at the steps to codes 16, 8 and 24, where the
most units change side.

## Blocks

| cell | contents | key sizes |
| --- | --- | --- |
| pass_device | 12 x 200/0.5 um PMOS (10 fingers each); one 20/0.5 um sense finger (1:120) whose drain a Vsg-matched PMOS pair holds near VOUT, biased with 6 uA from VOUT; Miller capacitor as two 4.4 pF MIMs in series, their middle node held midway by PMOS diode stacks | 2.2 pF |
| error_amp (drawn) | NMOS pair 20/2 in an isolated p-well (ABBA with dummies), folded cascode at 1 uA a side, diode summing nodes, cascoded push-pull output, steering to `cal_out`, adaptive bias of a quarter of the sense current into the tail and each folding source above a 12 uA dead zone, DAC reference that follows the tail | tail 1 uA at rest, 0.29 pF on `cal_out` |
| follower_load | 0.26 pF MIM on `cal_out` whose bottom plate an NMOS holds at vss while `az` is high, so the follower sees 0.55 pF and the evaluate phase about 0.3 pF | |
| dynamic_bias (drawn) | sense pair 16/1 on a 3 uA tail with unit triode loads that saturate at 2/3 of it; full boost on a rising load step, limited near 10 uA on a falling one; boost mirrors NMOS 4/1 and PMOS 4/2 units, so a boost moves the amplifier's balance by 15 mV at most | trip near 40 mV (tt) |
| trim_dac (drawn) | 31 unit sinks of 6/8 um at ib_dac/13 in one common-centroid array, steered to either folding node; the units' gate line is driven by a follower from VDDL and compensated on `ib_dac` | 7.7 nA a unit, 15.8 nA differential LSB (tt) |
| comparator | StrongARM with 25/2 input pair and NAND SR latch on VDDL; the trim comparator's reference sits behind 100 kohm and 0.29 pF, the capacitance `cal_out` has at the strobe | |
| bias_gen | cascoded weak-inversion beta multiplier with start-up | 1.0, 0.5 and 0.1 uA outputs (tt) |
| input_switch | NMOS switches in isolated p-wells, with a dummy on `cal_out` that takes back the follower switch's charge as `az` falls; soft start on the feedback side: a follower from the soft-start node (860 kohm, 5.8 pF of gate capacitors, at VIN in calibration) holds FB high and lets go | |
| level_shifter | VDDL to VIN cross-coupled shifter, powers up calibrating; `out` is a NAND of the core's node and `outb`, so an undriven core reads as calibrating | two instances |
| dac_clamp | three long PMOS diodes on `dac_ref`, which hold it below 4 V while VDDL is off | 20 pA at most in operation |
| uvlo_divider | 11 x 30 kohm res_high_po, gate capacitors on the tap, NMOS foot switch; the UVLO comparator's reference through 82 kohm and the same capacitors | trip 2.2 V |
| divider | 3 x 30 kohm res_high_po, 1472 um2 each | |
| por | level detector: an NPN pair (one unit against four) with xhigh_po resistors trips where VDDL is a Vbe plus a PTAT share, about 1.37 V; 90 to 120 mV of hysteresis and a release delay | 1.0 to 2.0 uA from VDDL |
| sar_control | SystemVerilog, simulated in Icarus through ngspice's d_cosim | |

The three drawn blocks are laid out by `layout/*.tcl` (Magic, the kit's device generators):

![error_amp](plots/error_amp_layout.png)

![dynamic_bias](plots/dynamic_bias_layout.png)

![trim_dac](plots/trim_dac_layout.png)
