* Newslew UVLO divider, tap = 6/11 VIN (2.2 V trip against VREF), and the comparator's reference
.subckt uvlo_divider vin tap enable vref ref vss

* five units above the tap
XR1 vin t1 vss sky130_fd_pr__res_high_po w=2 l=184 $ 30 kohm unit, 330 kohm string: low enough to recover from the comparator's kickback
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR5 t4 tap vss sky130_fd_pr__res_high_po w=2 l=184 $ unit

* six below
XR6 tap b1 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR7 b1 b2 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR8 b2 b3 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR9 b3 b4 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR10 b4 b5 vss sky130_fd_pr__res_high_po w=2 l=184 $ unit
XR11 b5 foot vss sky130_fd_pr__res_high_po w=2 l=184 $ unit

XM1 foot enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ below 1 kohm at 1.62 V of gate, 0.3% of the string

* 2 pF holds the tap against the StrongARM's kickback (about 30 fC a strobe), 160 ns to recover.
* Gate capacitors, inverted at the 1.2 V trip: with the foot switch off the tap sits at VIN, which
* is past a MIM's 5 V rating at 5.5 V.
XC1 vss tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC2 vss tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The comparator's reference input sees the tap's source impedance, 82 kohm and the same
* capacitors, so its kickback moves both inputs alike; the RC also keeps the trim comparator's
* kickback on VREF away from this comparator.
XR12 vref ref vss sky130_fd_pr__res_high_po w=2 l=504 $ 82 kohm, the tap's Thevenin resistance
XC3 vss ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC4 vss ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
