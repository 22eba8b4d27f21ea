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

![Start-up at tt](plots/system_tt.png)

The start-up above is `signoff sim signoff/newslew.toml system --corner tt` from the first cut
(schematic, soft start of that cut), drawn by `make`; it has not been drawn again for this tree. VIN ramps from 0 to 3.3 V in 10 us after VDDL, the search runs once the UVLO
has tripped, and VOUT comes up under soft start after `ready`.

![Load step at tt](plots/loadstep_tt.png)

The load step above is `signoff sim signoff/newslew.toml loadstep --corner tt` from the first
cut (schematic), 0.5 to 20 to 0.5 mA with 500 ns edges; it has not been drawn again for this tree.

## Blocks

| cell | contents | key sizes |
| --- | --- | --- |
| pass_device | 12 x 200/0.5 um PMOS (10 fingers each); one 20/0.5 um sense finger (1:120) whose drain a Vsg-matched PMOS pair holds near VOUT, biased with 6 uA from VOUT; Miller capacitor as two 4.4 pF MIMs in series, their middle node held midway by PMOS diode stacks | 2.2 pF |
| error_amp (drawn) | NMOS pair 20/2 in an isolated p-well (ABBA with dummies), folded cascode at 1 uA a side, diode summing nodes, cascoded push-pull output, steering to `cal_out`, adaptive bias of a quarter of the sense current into the tail and each folding source above a 12 uA dead zone, DAC reference that follows the tail | tail 1 uA at rest, 0.55 pF on `cal_out` |
| dynamic_bias (drawn) | sense pair 16/1 on a 3 uA tail with unit triode loads that saturate at 2/3 of it; full boost on a rising load step, limited near 10 uA on a falling one; boost mirrors NMOS 4/1 and PMOS 4/2 units, so a boost moves the amplifier's balance by 15 mV at most | trip near 40 mV (tt) |
| trim_dac (drawn) | 31 unit sinks of 6/8 um at ib_dac/13 in one common-centroid array, steered to either folding node; the units' gate line is driven by a follower from VDDL and compensated on `ib_dac` | 7.7 nA a unit, 15.8 nA differential LSB (tt) |
| comparator | StrongARM with 25/2 input pair and NAND SR latch on VDDL; the trim comparator's reference sits behind 100 kohm and 0.55 pF, as `cal_out` does | |
| bias_gen | cascoded weak-inversion beta multiplier with start-up | 1.0, 0.5 and 0.1 uA outputs (tt) |
| input_switch | NMOS switches in isolated p-wells; soft start on the feedback side: a follower from the soft-start node (860 kohm, 5.8 pF of gate capacitors, at VIN in calibration) holds FB high and lets go | |
| level_shifter | VDDL to VIN cross-coupled shifter, powers up calibrating; `out` is a NAND of the core's node and `outb`, so an undriven core reads as calibrating | two instances |
| dac_clamp | three long PMOS diodes on `dac_ref`, which hold it below 4 V while VDDL is off | 20 pA at most in operation |
| uvlo_divider | 11 x 30 kohm res_high_po, gate capacitors on the tap, NMOS foot switch; the UVLO comparator's reference through 82 kohm and the same capacitors | trip 2.2 V |
| divider | 3 x 30 kohm res_high_po, 1472 um2 each | |
| por | level detector (1.1 Mohm against a long NMOS) with about 110 mV of hysteresis and a release delay | 1.5 uA from VDDL (tt) |
| sar_control | SystemVerilog, simulated in Icarus through ngspice's d_cosim | |

The three drawn blocks are laid out by `layout/*.tcl` (Magic, the kit's device generators):

![error_amp](plots/error_amp_layout.png)

![dynamic_bias](plots/dynamic_bias_layout.png)

![trim_dac](plots/trim_dac_layout.png)
