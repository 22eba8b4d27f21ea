* DAC reference clamp: holds dac_ref below 4 V while the logic rail is off
.subckt dac_clamp dac_ref vss

* With VDDL at 0 V the DAC's gate-line follower is off, its reference units carry nothing, and
* the amplifier's reference source pulls dac_ref to VIN, past the 5 V range of the MIM on it.
* Three long diodes, each in its own n-well on its own source, conduct from about 3.4 V and pass
* at most 20 pA at the 1.4 to 1.9 V where the DAC runs. They stay out of the drawn DAC, whose
* sink wiring couples into ib_dac there.
XCL1 cl1 cl1 dac_ref dac_ref sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 cl2 cl2 cl1 cl1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL3 vss vss cl2 cl2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_clamp
