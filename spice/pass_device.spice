* PMOS pass device, 1:120 current sense and Miller capacitor
.subckt pass_device gate vin vout sense vss

* pass device: 12 x 200/0.5 um in 20 um fingers, about 2400 um in all
* (30 mV drain-source drop at 20 mA with the gate at VSS, slow corner)
XP1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP2 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP3 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP4 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP5 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP6 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP7 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP8 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP9 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP10 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP11 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
XP12 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5

* Sense device: one 20 um finger of the pass device's 120, so it sits in the same model bin
* and copies 1:120 at any gate voltage. A narrower device drifted from 1:300 to 1:1000 with
* the gate voltage.
XS1 sd gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Sense drain held near VOUT: XSC repeats the Vsg of the diode XSR, whose source is VOUT, so the
* sense device sees the pass device's Vsd at any VIN. Both sit in n-wells on their own sources,
* because with the well on VIN the body effect at 5.5 V would push XSR's Vsg past VOUT.
XSR vg vg vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 2 uA
XSC sense vg sd sd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=17.4 as=23.2 pd=121.7 ps=162.3 $ 40x XSR, equal Vsg at 80 uA of sense (10 mA)
XRB vg vss vss sky130_fd_pr__res_high_po w=1 l=320 $ about 105 kohm, 6 uA with VOUT at 1.8 V

* Miller capacitor, 2.64 pF: unity-gain frequency near 0.25 MHz at no load. It also carries
* the first part of a load step, because the gate follows a fall of VOUT by Cc over the gate's
* whole capacitance before the amplifier's boost turns on. In calibration the
* gate sits at VIN and VOUT at 0 V, which is 5.5 V against the MIM's 5 V rating, so two MIMs in
* series share it. The gate keeps a top plate, as it had with one MIM.
XCCG gate cmid sky130_fd_pr__cap_mim_m3_1 w=51.2 l=51.2 $ 5.3 pF, twice Cc
XCCV cmid vout sky130_fd_pr__cap_mim_m3_1 w=51.2 l=51.2 $ 5.3 pF, twice Cc

* cmid is held midway by two equal stacks of diode-connected PMOS, each device in a well on its
* own source. We avoid back-to-back pseudo-resistors here: at volts of bias they pass only an
* off device's leakage, so their mismatch would place cmid. A stack conducts from about 2 V
* (31 pA at 2.75 V, tt), which sets cmid in calibration. In regulation each stack sees at most
* 1.5 V and passes a few pA at the fast corner, far below anything the loop notices.
XHG1 top1 top1 gate gate sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for pA in calibration
XHG2 top2 top2 top1 top1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHG3 top3 top3 top2 top2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHG4 cmid cmid top3 top3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four deep: 0.7 V a device in calibration
XHV1 bot1 bot1 cmid cmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHV2 bot2 bot2 bot1 bot1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHV3 bot3 bot3 bot2 bot2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHV4 vout vout bot3 bot3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates: gate bus across the array, XCCG's bottom plate (metal3)
Cw1 gate vin 50f
Cw2 cmid vss 27f
.ends pass_device
