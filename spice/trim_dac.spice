* Newslew offset trim DAC: 5-bit binary NMOS sinks steered between the folding nodes
.subckt trim_dac fold_a fold_b trim4 trim3 trim2 trim1 trim0 ib_dac vddl vss

* Every sink unit is one 6/8 um device at ib_dac/13 (7.7 nA). At this current even a
* W/L of 1/40 stays near weak inversion, so the DNL follows the unit area alone (the kit's
* mismatch is a threshold shift of 8.2 mV um / sqrt(W L)).

* reference loop
* The follower XMH drives gline, the gates of all 44 units (about 6 pF), from vddl, and the
* reference units close the loop on ib_dac. In weak inversion each unit's drain takes
* 32 fF of charge per volt on its gate, so a rising gline pushes ib_dac up through the 13
* reference units. XCIB has to stay comparable to that charge or the loop loses its phase
* margin, and ib_dac is then slow to charge from 0.1 uA.
* XPD pulls gline down by a fixed multiple of the unit current (5 to 10 times ib_dac). When
* the load falls and the units sink more than ib_dac, gline comes down with them and the
* follower stays on, so the loop settles instead of relaxing.
XMH_0 vddl ib_dac gline vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four fingers hold ib_dac at 2.2 V or less at 20 mA
XMH_1 vddl ib_dac gline vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH_2 vddl ib_dac gline vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH_3 vddl ib_dac gline vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down diodes, drawn in the place of the array rows' end dummies
XPD_0 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_1 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_2 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_3 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_4 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_5 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_6 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_7 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_8 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_9 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_10 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_11 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_12 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD_13 gline gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Precharge: when VDDL comes up before VIN, this diode lifts ib_dac to VDDL less a PMOS
* threshold before the reference current starts. What it passes in operation was not
* measured; at fast (VDDL 1.98 V) the DAC's LSB is 17.3 to 18.2 nA against 15.0 to 15.8 nA
* at tt and slow, and this diode is the likely path.
XPC ib_dac ib_dac vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIB ib_dac vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* reference units
XD0 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD4 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD5 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD6 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD7 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD8 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD9 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD10 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD11 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD12 ib_dac gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bit 0, 1 unit
XU0_0 sink0 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The switch bodies are on vss rather than in an isolated p-well on the sink node. The
* switches run as cascodes, so the sink node settles one switch Vgs below the gate drive,
* 0.65 V at slow and up to 1.4 V at fast, far above the 0.1 V that a unit needs.
* Body effect only lifts that node a little.
XA0 fold_a trim0 sink0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0 fold_b trim0b sink0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 trim0b trim0 vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 trim0b trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units
XU1_0 sink1 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU1_1 sink1 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XA1 fold_a trim1 sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1 fold_b trim1b sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 trim1b trim1 vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 trim1b trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, 4 units
XU2_0 sink2 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU2_1 sink2 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU2_2 sink2 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU2_3 sink2 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XA2 fold_a trim2 sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 fold_b trim2b sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 trim2b trim2 vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 trim2b trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, 8 units
XU3_0 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_1 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_2 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_3 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_4 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_5 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_6 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU3_7 sink3 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XA3 fold_a trim3 sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 fold_b trim3b sink3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 trim3b trim3 vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 trim3b trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 4, 16 units
XU4_0 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_1 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_2 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_3 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_4 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_5 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_6 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_7 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_8 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_9 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_10 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_11 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_12 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_13 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_14 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU4_15 sink4 gline vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XA4 fold_a trim4 sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 fold_b trim4b sink4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 trim4b trim4 vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 trim4b trim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
