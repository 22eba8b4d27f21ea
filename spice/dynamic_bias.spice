* Dynamic current biasing: a sense pair with triode loads, off at rest, boosting tail and folding current while slewing
.subckt dynamic_bias inp inn boost_tail boost_fold_a boost_fold_b ib_dyn vin vss

* bias from ib_dyn (0.5 uA). Every ratio below is a count of identical units, because the
* kit's size bins move a scaled device's current by up to 25%.
XMB0 ib_dyn ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT0 stail ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 stail ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 stail ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 stail ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 stail ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 stail ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR0 vlp ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 vlp ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense pair, 3 uA tail: W/L = 16 keeps it near weak inversion, W*L = 16 um2 keeps 3 sigma of
* its offset near 9 mV. Body on the common source (isolated p-well) as in the main pair.
XMS1 d1 inp stail stail sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMS2 d2 inn stail stail sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16

* loads, two 1 uA units a side, saturate at 2/3 of the tail: triode at rest. Past that share
* one drain falls, and the boost reaches 1 uA near 36 mV of input difference (31 mV at slow,
* 50 mV at fast; means of 30 samples, the lowest 15 mV at slow). The trip must stay above the
* trim DAC's reach (near 25 mV at the input), or the boost comes on in the calibration
* follower and moves its balance. Past the trip the 1 uA left over pulls d2 down to the boost
* switch's threshold, so d2's capacitance sets how soon the boost turns on, and with it the
* load-step undershoot (about 1.5 mV a femtofarad).
* Small units, w=0.5 l=2: the low W/L turns the PMOS threshold mismatch into a small current
* error, and the quarter area of a 1/4 unit keeps the channel charge that a triode load puts
* on its drain off d2.
XMPR vlp vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML1A d1 vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML1B d1 vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2A d2 vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2B d2 vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost switches, each from its own limiter. A rising load step (inn above inp) gets the full
* boost, about 51 uA at tt. The falling step is held near 8 uA: a full boost there turned the
* pass device off past its final point, and the light-load loop then took more than 2 us to
* recover from the undershoot that followed.
XMLIM lim vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMLIMF limf vlp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM6 bsum d1 limf vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 bsum d2 lim vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost distribution: tail sink and two folding sources, each equal to the boost. A mismatch
* between the folding sources reaches the pair as an offset that can hold the boost on. At
* w=4 l=0.5 they differed by up to 25%, channel-length modulation put twice the tail boost into
* each folding node, and the amplifier balanced with 50 mV across its inputs, a second stable
* state with VOUT 70 mV high. NMOS units at l=1 share the boost equally, PMOS units at l=2 match
* to about 15 mV of boosted offset over 30 samples. Longer units (l=4) halved that again but
* cost 23 mV of undershoot.
XMBD bsum bsum vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bleed, about 0.25 uA: a diode with no current has almost no conductance, and without it a
* residual boost lingers for microseconds and moves the amplifier's balance
XMBL bsum ib_dyn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT boost_tail bsum vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBMA bp bsum vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBMB bp bsum vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPA bp bp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPB bp bp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBFA boost_fold_a bp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBFB boost_fold_b bp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dynamic_bias
