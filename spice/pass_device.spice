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

* Miller capacitor, 2.2 pF: unity-gain frequency near 0.3 MHz at no load
XCC gate vout sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* wire load estimate: gate bus across the array
Cw1 gate vin 50f
.ends pass_device
