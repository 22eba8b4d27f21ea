* level_shifter: vddl logic to vin levels, powers up with out high
.subckt level_shifter in out outb vddl vin vss

* complement on vddl
XM1 in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one pull-down gate
XM2 in_b in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet

* cross-coupled core, set_node is pulled low while in is high
XM3 set_node in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; overpowers the pfet at vin 5.5 V
XM4 reset_node in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; overpowers the pfet at vin 5.5 V
XM5 set_node reset_node vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak against the nfet
XM6 reset_node set_node vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak against the nfet

* With vddl at 0 both pull-downs are off, and these capacitors decide the state as vin rises.
* Gate capacitors: a MIM across set_node or reset_node would see VIN, past its 5 V rating.
XC1 vss set_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 30 fF or more near 0 V, several times the junction loads
XC2 vin reset_node vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the same towards vin

* outputs on vin, out as a NAND of set_node and outb. With vddl at 0 the input pull-downs are
* off and the core may rest with both nodes near vin, as the DC operating point does. Plain
* inverters then put both outputs low, and every PMOS steering switch joined cal_out to the pass
* gate at vin. The NAND reads that state as calibrating. In both normal states out still
* follows set_node alone, because outb settles before the slow rising node arrives, so the edge
* order at the steering switches is unchanged (an output taken from outb through one more
* inverter moved the trim's evaluate gain from 11 to 7.5).
XM9 outb reset_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch gates downstream
XM10 outb reset_node vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet
XM7 out set_node stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two in series, each twice the inverter's
XM7B stack outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 out set_node vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8B out outb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
