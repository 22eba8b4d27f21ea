* por: power-on reset on a bandgap level of vddl, with hysteresis
.subckt por vddl vss rst_n

* level detector
* QD and the four QM units form a Widlar pair. XRB feeds out with half of QD's current, and QM
* sinks more than that until vddl reaches Vbe plus 2 (XRA/XR1) Vt ln 8, about 1.37 V. The level rests
* on resistor ratios and a Vbe, so neither the poly sheet resistance nor the MOS thresholds set it.
XRA vddl base vss sky130_fd_pr__res_xhigh_po w=0.35 l=237 ; about 1.75 Mohm: QD's current, 0.4 uA at the trip
XQD base base vss vss sky130_fd_pr__npn_05v5_W1p00L1p00 ; one unit
XQM0 collector base emitter vss sky130_fd_pr__npn_05v5_W1p00L1p00 ; four units: half of QD's current at an eighth of its density at the trip
XQM1 collector base emitter vss sky130_fd_pr__npn_05v5_W1p00L1p00
XQM2 collector base emitter vss sky130_fd_pr__npn_05v5_W1p00L1p00
XQM3 collector base emitter vss sky130_fd_pr__npn_05v5_W1p00L1p00
XR1 emitter vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=37.5 ; takes Vt ln 8 at the trip, sets the PTAT share with XRA
XRB1 vddl tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; a tenth of XRB, shorted after release: about 100 mV of hysteresis
XRB2 tap out vss sky130_fd_pr__res_xhigh_po w=0.35 l=424 ; XRB1 and XRB2 are twice XRA
XMH tap hold vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; well below XRB1 when on

* The native cascode keeps QM's collector capacitance (about 0.2 pF) off out. XMB drains
* collector into out once vddl is off: without it collector keeps 0.1 to 0.2 V for tens of us at
* -20 C, XMC stays off at the start of the next ramp, and a fast second ramp released at 1.27 V.
XMC out base collector vss sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ; native, its source sits 0.2 to 0.3 V below base
XMB collector vss out vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 ; native, conducts at zero gate drive; off while collector is below out

* out moves by about half of vddl's rise near the trip, and out's capacitance made the release
* lag by 0.3 V on a 1 us ramp. XCF feeds the ramp into out so that it keeps up; it scales with
* the ramp rate, as the lag does, and does nothing on a slow ramp.
XCF out vddl sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 ; about 33 fF: the 1 us ramp then releases within about 0.1 V of the 1 ms ramp
Cw1 out vss 5f ; wire load estimate

* gain stage
XQ3 collector3 out vss vss sky130_fd_pr__npn_05v5_W1p00L1p00 ; one unit, clamps out near Vbe and amplifies the excess current
XMC3 sense base collector3 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ; native cascode, keeps sense's swing off out
XRS vddl sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=500 ; about 3.7 Mohm: Q3's base current then offsets the base currents of QD and QM
Cw3 sense vss 5f ; wire load estimate

* output chain
XM4 detect sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, sense is a 3.7 Mohm node
XM5 detect sense vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, sense is a 3.7 Mohm node
Cw2 detect vss 2f ; wire load estimate
XM10 hold detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; light load on detect
XM11 hold detect vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; only drives XMH's gate
* Release delay: once XM7 lets go, detect_b falls through a starved stack of four long devices
* onto 0.65 pF, so rst_n rises microseconds after the level trip and the logic sees at least one
* clock edge in reset. The stack's gates sit on vddl, so detect drives XM7 alone and the trip is
* read as before; XM7 overpowers the stack (0.1 to 0.3 uA) while reset is held.
XM6A detect_b vddl d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.1 to 0.3 uA
XM6B d1 vddl d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6C d2 vddl d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6D d3 vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD detect_b vddl sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.65 pF to vddl, so detect_b rises with a fresh ramp and holds reset
XM7 detect_b detect vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on detect
XM8 rst_n detect_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the logic input
XM9 rst_n detect_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

.ends
