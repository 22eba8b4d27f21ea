* Stand-ins with known answers for the DC search of the system_mismatch bench: no PDK

* kit transistors as BSIM4 devices with the built-in defaults, so that each has a threshold shift
.model standin_n nmos level=14
.model standin_p pmos level=14
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 shift=0
Msky130_fd_pr__nfet_g5v0d10v5 d g s b standin_n w=10u l=1u delvto={shift}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 shift=0
Msky130_fd_pr__pfet_g5v0d10v5 d g s b standin_p w=20u l=1u delvto={shift}
.ends

* cells whose devices show the draw, three devices in all, the comparator's two used twice
.subckt error_amp a vss
XM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 shift=0.0123
.ends
.subckt comparator inp inn out vddl vss
XM1 out inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 shift=-0.0045
XM2 out inn vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 shift=0.0067
.ends
.subckt por vddl vss rst_n
R1 vddl rst_n 10k
.ends
