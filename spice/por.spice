* por: power-on reset on a vddl level, with hysteresis
.subckt por vddl vss rst_n

* level detector
XR1 vddl sense vss sky130_fd_pr__res_high_po w=0.35 l=1075 ; about 1.1 Mohm: sets the trip with XM1, and the idle current
XM1 sense vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long: about 0.7 uA at the trip with vddl on its gate
Cw1 sense vss 5f ; wire load estimate

* hysteresis, on after release
XM2 sense detect hysteresis vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; switch, light load on detect
XM3 hysteresis vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XM1, about 110 mV of hysteresis

* output chain
XM4 detect sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, sense is a 1 Mohm node
XM5 detect sense vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, sense is a 1 Mohm node
Cw2 detect vss 2f ; wire load estimate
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
