* Newslew amplifier input multiplexer and soft start
.subckt input_switch fb vref cal_out inp inn cal calb az azb cmp_ref vin vss

* Every switch is an NMOS in an isolated p-well (deep n-well on vin) with its body on the
* side that is lower while it is open. Where either side can be the higher one, the switch is
* a back-to-back pair with the body on the shared middle node, so no junction ever conducts.

* inp: fb in regulation, vref in calibration
XM1 inp calb fb fb sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fb sits at 0 V while open
XM2 vref cal pmid pmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair, twice as wide as a single switch
XM3 inp cal pmid pmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair

* inn: vref in regulation
XM4 vref calb rmid rmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair, inn follows cal_out while open
XM12 inn calb rmid rmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair

* inn: vref while evaluating (cal and not az)
XM5 vref cal nmid1 nmid1 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nmid1 never above vref while open
XM6 nmid1 azb nmid2 nmid2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair, inn follows cal_out while open
XM7 inn azb nmid2 nmid2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair

* inn: cal_out in the follower phase
XM8 cal_out az fmid fmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair, cal_out can sit at either rail
XM9 inn az fmid fmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair
* XM8 leaves nearly all of its channel and overlap charge on cal_out as az falls, a step of
* -25 mV at the slow corner on 0.3 pF at the start of the evaluate phase. The dummy, as wide
* and on azb, takes it back: within 1 mV at slow and tt, +14 mV at fast.
XM8D cal_out azb cal_out vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ dummy, both ends on cal_out

* Soft start on the feedback side, so both amplifier inputs stay near 1.2 V, where the NMOS pair
* works, from the first moment of regulation. The follower XMF holds fb high while ss is high:
* VOUT is 1.8 V less 30 kohm times its current. ss sits at VIN in calibration and falls with a
* 5 us time constant once cal drops, so VOUT rises as the follower turns off (ss near 2 V).
XMP ss calb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge to VIN in calibration
XM11 srel calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharge path, open in calibration
XR1 ss srel vss sky130_fd_pr__res_high_po w=1 l=2650 $ 860 kohm
* gate capacitors, 5.8 pF in all: a MIM here would see VIN, past its 5 V rating
XC1 vss ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC2 vss ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC3 vss ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC4 vss ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC5 vss ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD fdrv cal vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower supply, off in calibration
XMF fdrv ss fb fb sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 60 uA into fb with ss at 2.3 V, slow corner

* The trim comparator's reference input sees the same 0.29 pF as cal_out at the strobe, behind
* 100 kohm, so the strobe's kickback moves both inputs alike. On VREF's low source impedance
* alone the kick on cal_out read as a comparator offset of +20 to +30 mV.
XRK vref cmp_ref vss sky130_fd_pr__res_high_po w=1 l=307 $ 100 kohm, 29 ns with the capacitor
XCK cmp_ref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as XCCAL on cal_out

* wiring
Cw1 inp vss 5f $ wire load estimate
Cw2 inn vss 5f $ wire load estimate
.ends
