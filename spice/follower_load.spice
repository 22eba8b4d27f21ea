* follower_load: the part of cal_out's load that the follower needs and the evaluate phase does not
.subckt follower_load cal_out az vss
* With XCCAL's 0.29 pF, cal_out carries 0.55 pF while the follower settles (its phase margin)
* and about 0.3 pF while it integrates (the evaluate gain). The bottom plate is let go rather
* than the top plate switched, so the switch sees a full gate drive at VIN 2.15 V.
XCF cal_out bottom sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 ; 0.26 pF
XMF bottom az vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kohm against 0.26 pF, little charge on release
.ends
