# Trim DAC units, reach and array

## Design

The DAC sinks 31 binary-weighted unit currents from the folding nodes. Each bit's units share
a sink node, and a pair of NMOS switches steers that node to `fold_a` (trim bit high) or
`fold_b` (trim bit low), with a small inverter on VDDL for the second switch. A diode of 13
units carries `ib_dac` (0.1 uA at rest), so one unit sinks about 7.7 nA and all five bits
together 31/13 of `ib_dac`. The first cut had 32 diode units, so the full range has grown by
32/13 = 2.46 in current. Scaled from the first cut, that moves the slow-corner reach at the
amplifier input from about +-9 mV to about +-22 mV. The reach in mV was not simulated with the
amplifier here.

Every unit, in the diode and in the bits, is one nfet_g5v0d10v5 of 6/8 um. The kit models
mismatch of this device as a threshold shift alone, 8.2 mV um / sqrt(W L). At 7.7 nA a unit
stays near weak inversion for any W/L down to 1/40 (the models end at L = 20 um), so gm/I is at
its maximum and only the area buys matching. We compared these units at the slow corner over
the same 30 samples (schematic, largest |DNL| in LSB):

| unit W/L (um) | area (um2) | largest DNL |
| --- | --- | --- |
| 1/20 | 20 | 0.44 |
| 0.5/20 | 10 | 0.55 |
| 4/8 | 32 | 0.38 |
| 2/16 | 32 | 0.38 |
| 2/20 | 40 | 0.34 |
| 6/8 | 48 | 0.31 |
| 8/8 | 64 | 0.27 |
| 4/16 | 64 | 0.27 |

We took 6/8 um. 8/8 um gains little margin and makes the array 14 um taller.

The switch bodies are on vss. The switches work as cascodes, so each sink node settles one
switch Vgs below the gate drive: 0.65 to 0.73 V at slow and 1.26 to 1.4 V at fast (code 0, one
mismatch sample each), far above the 0.1 V that a unit in weak inversion needs. The isolated p-wells of the
first cut are not needed, and the DNL and reach above were simulated with the bodies on vss.

## Results

Bench `dac` (`benches/dac.sp`) reads the 32 codes as DC operating points with the folding nodes
at VIN - 0.25 V, `ib_dac` fed with 0.1 uA through 1 Gohm from VIN, and the trim inputs driven
through 1 kohm. Figures are the range over 30 mismatch samples at each corner. `full_scale_na`
is the span from code 0 to code 31 of the current sunk from `fold_a` less that sunk from
`fold_b` (twice the current of all units), and `lsb_na` is that span over 31.

| corner | netlist | dnl_lsb | full_scale_na | lsb_na |
| --- | --- | --- | --- | --- |
| tt | schematic | 0.028 to 0.260 | 484 to 498 | 15.6 to 16.1 |
| slow | schematic | 0.033 to 0.307 | 474 to 491 | 15.3 to 15.8 |
| fast | schematic | 0.038 to 0.229 | 505 to 518 | 16.3 to 16.7 |
| tt | extracted | 0.031 to 0.242 | 483 to 501 | 15.6 to 16.2 |
| slow | extracted | 0.037 to 0.284 | 474 to 494 | 15.3 to 15.9 |
| fast | extracted | 0.025 to 0.183 | 505 to 521 | 16.3 to 16.8 |

The extracted netlist draws its mismatch in another device order than the schematic, so the
two sets of samples differ. Wiring capacitance plays no part in these DC figures.

We also ran the bench once at the crossings of the specification's ranges (schematic, 30
samples each, not part of CI):

| process | VIN | temperature | dnl_lsb | full_scale_na |
| --- | --- | --- | --- | --- |
| ss | 2.3 V | 85 C | 0.024 to 0.230 | 480 to 493 |
| ff | 2.3 V | -20 C | 0.033 to 0.302 | 478 to 495 |
| ss | 5.5 V | -20 C | 0.051 to 0.342 | 515 to 534 |

At 5.5 V the full range is 8% higher and the DNL a little worse. The 1 Gohm source resistance
accounts for 3% of that. The rest comes from the 4.5 V across the switches: with the folding
nodes held at 2.05 V instead, one sample (sample 1) reads 494 nA instead of 520 nA.

## Layout

`layout/trim_dac.tcl` places all 44 units and five inner dummies in one 7 x 7 array. Bit 0 takes
the centre cell, bits 1 to 4 and ten of the diode units sit in pairs mirrored through the
centre, and the three remaining diode units (and three dummies) form a triangle whose centroid
is the centre. Every group therefore has the array's centroid. All units have the same
orientation, with the source on the left. Short dummies (L = 1 um) close each row, and narrow
ones (W = 1 um) run above and below the array, each row tied to a substrate tap.

Metal2 tracks run over every row (vss, the five sink nodes and `ib_dac`) with a gate line above
the gate contacts, and end on vertical metal3 buses at the right. The switches and inverters
sit in two rows under the array with a metal4 channel between them, which the sink buses join.
The block is 78 x 80 um.

## Problems met

| problem | cause | fix |
| --- | --- | --- |
| today's 2/8 um units missed the row (0.53 LSB at tt, schematic) | weak inversion and 16 um2 units | 6/8 um units, see above |
| a 1/32 um unit would not simulate ("could not find a valid modelname") | the models end at L = 20 um | units of L = 8 um |
| `$point.vfa#branch` in the bench gave "no such variable" | ngspice took the whole word as a variable name | `{$point}.vfa#branch` |
| every operating point went through gmin stepping | `optran 0 ...` skips the plain Newton iteration | `optran 1 1 1 0 0 0`: Newton, gmin and source stepping, and no transient fallback (its final time is 0), so a point that does not converge stops the run with an error |
| Magic and KLayout metal1 spacing errors at the switch gate contacts | a 0.4 um strip between the 0.46 um gate contact and the 0.5 um pad left notches | strip as wide as the pad |
| Magic LU.2, diffusion more than 15 um from a tap in the middle rows | taps only above and below the array | tap strips after rows 1 and 4, with the gaps placed symmetrically so that the centroids hold |
| empty GDS ("I/O error in writing file") on the second run | `load` read back the `trim_dac.mag` of the first run, whose generated subcells were never saved | the script deletes that file first and saves no .mag |
