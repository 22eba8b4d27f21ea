* Newslew bias generator: weak-inversion beta multiplier, cascoded PMOS outputs
.subckt bias_gen vin vss ib_amp ib_dyn ib_dac

* core, NMOS side (K = 8)
XN1A ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, weak inversion (gm/Id 18) at 0.25 uA
XN1B ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_0 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 16 of them
XN2_1 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_2 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_3 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_4 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_5 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_6 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_7 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_8 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_9 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_10 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_11 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_12 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_13 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_14 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XN2_15 ndrain ngate rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XR1 rtop vss vss sky130_fd_pr__res_high_po w=1 l=476 $ 156 kohm, 0.5 uA a branch at tt

* The NMOS cascode sits in an isolated p-well with its body on its source. Its
* impact-ionisation current then returns through the branch instead of adding
* about 2.5% to the PMOS diode at VIN = 5.5 V.
XNC pgate ncas ndrain ndrain sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, for a low Vgs

* core, PMOS side
XP1_0 pmid1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.1 uA
XP1_1 pmid1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP1_2 pmid1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP1_3 pmid1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP1_4 pmid1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP1C ngate pcas pmid1 pmid1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, w=1 a unit
XP2_0 pmid2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP2_1 pmid2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP2_2 pmid2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP2_3 pmid2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP2_4 pmid2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XP2C pgate pcas pmid2 pmid2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, w=1 a unit

* cascode gate biases, each one Vgs deep
XBP pcas pcas vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, 0.2 to 0.5 V across each unit
XBN pcas ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 0.12 uA
XBP2 ncas pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XBN2 ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, 0.3 to 0.4 V across XN2

* ib_amp, 1.0 uA
XPA_0 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 10 of them
XPA_1 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_2 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_3 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_4 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_5 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_6 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_7 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_8 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPA_9 amp_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPAC ib_amp pcas amp_mid amp_mid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, w=1 a unit

* ib_dyn, 0.5 uA
XPD_0 dyn_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 5 of them
XPD_1 dyn_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPD_2 dyn_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPD_3 dyn_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPD_4 dyn_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPDC ib_dyn pcas dyn_mid dyn_mid sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, w=1 a unit

* ib_dac, 0.1 uA
XPT_0 dac_mid pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XPTC ib_dac pcas dac_mid dac_mid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, w=1 a unit

* start-up
* The capacitor holds start low while VIN rises, so XK1 and XK2 push current into ngate and
* ncas. Once the core runs, XS1 lifts start to VIN and only leakage flows here.
XS1 start pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit; three, so start keeps up
XS1B start pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with a 10 us ramp to 5.5 V
XS1C start pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at ss and -20 C
XS2 start vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ off; its leakage keeps start from floating up to VIN in DC
XCS vss start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gate capacitor, 0.15 pF once inverted; a MIM would see 5.5 V, past its 5 V rating
XK1 ngate start vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kick, strong against the NMOS diode
XK2 ncas start vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, opens the NMOS cascode

* wiring
Cw1 pgate vss 10f $ wire load estimate
Cw2 pcas vss 5f $ wire load estimate
Cw3 ngate vss 5f $ wire load estimate
.ends
