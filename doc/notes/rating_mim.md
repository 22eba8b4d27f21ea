# MIM capacitors at 5.5 V

## What failed
The `ratings` bench (`signoff sim signoff/newslew.toml ratings --corner tt`, likewise slow and
fast) gave 5.5 V across three MIM capacitors at VIN 5.5 V, against the kit's 5 V range:

| capacitor | nodes | mode | voltage |
| --- | --- | --- | --- |
| `XCC` in `pass_device` (Miller, 2.2 pF) | gate, vout | waiting, follower (and 5.25 V in rail_off) | 5.5 V |
| `XCCAL` in `error_amp` (0.55 pF) | cal_out, vss | rail_off | 5.5 V |
| `XCIB` in `trim_dac` (0.3 pF) | dac_ref, vss | rail_off | 5.5 V |

The same happens at every corner, because the bench holds VIN at 5.5 V in each.

## Causes
In calibration the pass gate is held at VIN and the pass device is off, so the load pulls VOUT
to 0 V and the Miller capacitor carries all of VIN. This is normal operation, not a fault.

With VDDL at 0 V both level shifters are undriven. Their cross-coupled PMOS core then has a DC
solution with both nodes near VIN (4.98 V at tt), and that is where the operating point rests.
`out` came from `set_node` and `outb` from `reset_node`, so both outputs were low: `cal` and
`calb` were both 0 V. In that state `XSPU` pulls the gate to VIN and both PMOS steering switches
(`XSPG`, `XSPC`) conduct, so `cal_out` joins the gate at VIN. On a real VIN ramp the core's
capacitors set the calibrating state instead. The VIN-first start-up below keeps `cal_out` at
1.7 V or less before VDDL comes up, but the outputs were not complementary in every state of
the core.

`dac_ref` reaches VIN because the DAC reference units' gate line is driven by `XMH` from VDDL.
With VDDL off the line sits at 0 V, the reference units carry nothing, and `XMDO` in
`error_amp` pulls `dac_ref` up to VIN.

## Fix
The Miller capacitor is now two MIMs in series, `XCCG` and `XCCV`, each 4.4 pF (46.7 um
square), so the loop still sees 2.2 pF. The gate keeps a top plate as before, and the bottom
plate of `XCCG` (27 fF to substrate) is modelled on the middle node `cmid`. Two equal stacks of
four diode-connected PMOS (1/10 um, each in a well on its own source) hold `cmid` midway, one
stack from the gate down to `cmid` and one from `cmid` down to VOUT. A stack passes 31 pA at
2.75 V at tt (0.73 nA at fast, 1.3 pA at slow), which pins `cmid` at 2.75 V in calibration. In
regulation each stack sees about 1.5 V and passes a few pA even at fast, so the loop does not
notice it. Back-to-back pseudo-resistors were not used. Biased by volts, each carries only its
reverse device's leakage, so mismatch in that leakage would set `cmid`.

The level shifter's `out` is now a NAND of `set_node` and `outb`, and `outb` is the inverter of
`reset_node` as before. The outputs are complementary in every state of the core, and the
undriven state with both nodes high reads as calibrating. A first version took `out` from
`outb` through one more inverter. That also met the row, but it changed the edge order at the
input switches, and the trim bench's evaluate gain fell from 10.9 to 7.6 in the same sample
(tt, sample 3). With the NAND, `out` still follows `set_node` in both normal states, because
`outb` settles before the slow rising node arrives, and the same sample gives 10.97 again.

`XCIB` is handled in `trim_dac`, below.

At fast `XCCAL` sees 4.94 V in the waiting mode of the nominal circuit. There, with both inputs
on VREF and no feedback, the amplifier's offset drives `cal_out` towards VIN. Under mismatch the
waiting state at VIN 5.5 V can put more than 5 V across the MIM on cal_out, so the row, which
the bench judges on the nominal circuit, fails there.

## Runs
Every run is `signoff sim signoff/newslew.toml BENCH --corner CORNER -j 1`, on the extracted
core. Both columns use the same drawn-core GDS. The scratch rows are ngspice runs of the
`system_vin_first` deck, moved to the fast corner (VIN 5.5 V, VDDL 10 us after VIN).

| bench | figure | corner | before | after |
| --- | --- | --- | --- | --- |
| ratings | largest MIM voltage | tt / slow / fast | 5.5 / 5.5 / 5.5 V | 5.5 / 5.5 / 5.5 V (`XCIB`, before its fix below) |
| ratings | Miller MIMs | tt / slow / fast | 5.5 V | 2.75 V each |
| ratings | `XCCAL` | tt / slow / fast | 5.5 / 5.5 / 5.5 V | 1.20 / 1.20 / 4.94 V |
| ratings | gate / drain / body | every corner | 5.5 / 5.5 / 5.5 V | 5.5 / 5.5 / 5.5 V |
| loop | phase margin at 0 mA | tt / slow / fast | 55.89 / 61.31 / 50.68 deg | 55.75 / 61.15 / 50.57 deg |
| loop | phase margin at 20 mA | tt / slow / fast | 73.59 / 79.55 / 73.15 deg | 73.53 / 79.52 / 73.11 deg |
| loadstep | undershoot | tt / slow / fast | 222.24 / 226.79 / 223.46 mV | 222.92 / 227.54 / 224.09 mV |
| loadstep | settling after the falling edge | tt / slow / fast | 0.970 / 0.771 / 0.999 us | 0.973 / 0.770 / 1.002 us |
| psrr | 100 kHz, 20 mA | tt / slow / fast | 32.80 / 27.06 / 34.12 dB | 32.78 / 27.06 / 34.09 dB |
| follower | phase margin | tt / slow / fast | 51.26 / 52.87 / 49.58 deg | unchanged |
| follower | settling | tt / slow / fast | 0.859 / 1.116 / 0.680 us | unchanged |
| follower | evaluate gain | tt / slow / fast | 13.62 / 10.05 / 16.92 | 13.62 / 10.05 / 16.92 |
| system | trim time, code, output error | tt | 15.036 us, 17, 0.727 mV | 15.036 us, 17, 0.727 mV |
| system | start-up overshoot | tt | 4.985 mV | 5.075 mV |
| softstart | time to 2%, overshoot | tt | 3.376 us, 3.034 mV | 3.375 us, 3.176 mV |
| level_shifter_block | worst delay | tt / slow / fast | 4.05 / 6.53 / 3.32 ns | 4.62 / 7.43 / 3.53 ns (first version; 6.31 ns at slow with the NAND) |
| system_vin_first | ready, output error | tt | 40.0 us, 0.729 mV | 40.0 us, 0.729 mV |
| scratch | largest Miller MIM voltage | fast | 5.50 V | 2.76 V |
| scratch | largest `cal_out` | fast | 2.99 V (at `ready`) | 1.69 V |
| scratch | largest `dac_ref` | fast | 5.80 V | 5.80 V (3.95 V with the `trim_dac` stack) |

The small loss in phase margin and undershoot comes from the 27 fF bottom plate now modelled
on `cmid`. The single MIM's bottom plate on VOUT was not modelled before. Without that estimate
the figures match the old ones to within 0.1 mV and 0.03 deg.

## Fix for XCIB
A stack of three diode-connected PMOS (1/10 um, each in its own n-well tapped on its own
source) holds `dac_ref` with VDDL off. It was first drawn inside `trim_dac`, left of `XCIB`.
That met the row, but the whole circuit at slow then trimmed to code 28 instead of 24 and
regulated 21.1 mV high, past the function row's 15 mV (`signoff run`, extracted core). The
extracted DAC couples its sink wiring into `ib_dac` (42 fF to sink4), and the search at slow
is sensitive to that node (`doc/notes/dac_sink_coupling.md`). The stack now sits in a schematic
cell of its own, `dac_clamp`, on the `dac_ref` net of the top level, and the drawn DAC is
unchanged. `system` at slow is back at code 24 and 12.621 mV.

With VDDL off the stack holds `dac_ref` at 3.4 to 3.8 V, so `XCIB` is inside the 5 V range at
every corner and the largest MIM voltage is `XCCAL`'s 4.94 V at fast. In normal operation
`dac_ref` sits at 1.43 V (fast) to 1.94 V (slow), and an operating point of the DAC block with
0.1 uA in gave 17.5 pA through the stack at fast and 85 C (2.4 pA at tt, 0.2 pA at slow). The
figures below were taken with the stack inside the DAC, and the ratings at slow and fast were
repeated with `dac_clamp` (3.788 and 4.939 V, the same).

| bench | figure | corner | before | after |
| --- | --- | --- | --- | --- |
| ratings | `XCIB` | tt / slow / fast | 5.5 / 5.5 / 5.5 V | 3.60 / 3.79 / 3.41 V |
| ratings | largest MIM voltage | tt / slow / fast | 5.5 / 5.5 / 5.5 V | 3.60 / 3.79 / 4.94 V |
| ratings | gate / drain / body | every corner | 5.5 / 5.5 / 5.5 V | 5.5 / 5.5 / 5.5 V |
| trim_dac_block | unit step | tt / slow / fast | 15.2575 / 15.1325 / 15.5581 nA | 15.2571 / 15.1324 / 15.5522 nA |
| trim_dac_block | smallest step | tt / slow / fast | 14.878 / 14.822 / 15.083 nA | 14.880 / 14.819 / 15.079 nA |
| trim_dac_block | largest step | tt / slow / fast | 15.832 / 15.646 / 16.161 nA | 15.830 / 15.646 / 16.154 nA |
| trim_dac_block | settling after the mid-scale carry | tt / slow / fast | 54.6 / 96.6 / 38.2 ns | 54.4 / 96.3 / 38.4 ns |
| dac | largest DNL, 30 samples a corner | worst | 0.232 LSB | 0.207 LSB |

The ratings and trim_dac_block runs are `signoff sim signoff/newslew.toml BENCH --corner CORNER
-j 1` on the extracted core. The "before" column of trim_dac_block is the same deck on the
extraction of the previous layout.
