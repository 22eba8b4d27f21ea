* Error amplifier: folded cascode into push-pull current mirrors, adaptive bias, calibration steering
.subckt error_amp inp inn gate cal_out fold_a fold_b tail sense cal calb ib_amp ib_dac dac_ref vin vss

* bias from ib_amp (1 uA)
XMB0 ib_amp ib_amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail ib_amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 vbp ib_amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 vcp ib_amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W*L = 32 um2 on the folding sources: their mismatch reaches the input at gm ratio 0.6
XMP0 vbp vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L = 1/8 sets the cascode gate about 0.5 V below the folding nodes
XMPC vcp vcp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS cascode gate: W/L = 1/8 at 1 uA sits about 0.5 V above the output devices' Vgs
XMB4 vcn vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, weak inversion at 0.5 uA each: gm near 10 uS
* body tied to the tail (isolated p-well) for headroom at 1.2 V common mode
XMI1 fold_a inp tail tail sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI2 fold_b inn tail tail sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 1 uA each
XMFA fold_a vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB fold_b vbp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding cascodes
XMCA xa vcp fold_a vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB xb vcp fold_b vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-impedance summing nodes xa, xb; W/L = 8 carries 50 uA of slew current within the headroom
XMDA xa xa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDB xb xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* push-pull output: branch a pulls the gate down, branch b (through yb) pulls it up
XMNO nmid xa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNM ymid xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPD yb yb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPO pmid yb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output cascodes: the output devices see the same drain voltage whether they drive the gate
* (1.2 to 5 V) or cal_out (1.2 V), so the offset nulled in calibration is the one in regulation
XMNOC ndrv vcn nmid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNMC yb vcn ymid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPOC pdrv vcp pmid vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output steering: the same output devices drive the gate in regulation and cal_out in calibration,
* so the leg that is trimmed is the leg that regulates. Plain wells: these act as cascodes, and a
* well tied to pdrv or ndrv would be forward biased from the idle side.
XSPG gate cal pdrv vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPC cal_out calb pdrv vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNG gate calb ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNC cal_out cal ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pass gate held at VIN in calibration; cal_out parked at VSS in regulation
XSPU gate calb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNK cal_out calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cal_out load, 0.29 pF: the evaluate phase integrates on it alone; follower_load adds 0.26 pF
* while the follower settles
XCCAL cal_out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* adaptive bias from the 1:120 sense device: the tail and each folding source get a quarter of it,
* about twice the pass current over 1000.
* The folding sources are large (W*L = 64 um2): their mismatch is never trimmed, because the
* pass device is off during calibration, and at high load they carry tens of uA.
XMSD sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* dead zone: the first 12 uA of sense current (1.4 mA of load) is sunk here, so that at the
* 1 mA trim point the amplifier runs as it did while calibrating
XMSZ sense ib_amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMST tail sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSF sp sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSP sp sp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSFA fold_a sp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMSFB fold_b sp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* trim DAC reference: 0.1 uA from ib_dac plus a tenth of the tail's adaptive part, so that a trim
* step stays the same voltage at the input when the load raises the tail current (gm follows the
* tail current in weak inversion)
XMDR0 ib_dac ib_dac vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDR1 dpr ib_dac vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDR2 dpr sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMDP dpr dpr vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDO dac_ref dpr vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends error_amp
