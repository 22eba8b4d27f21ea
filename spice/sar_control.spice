* sar_control: Icarus build of rtl/sar_control.sv and rtl/clock_gate.sv with CMOS output buffers on vddl
.subckt sar_control clk rst_n vin_ok comp trim4 trim3 trim2 trim1 trim0 cal az uvlo_en comp_clk ready vddl vss

* inputs to the digital domain
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(vin_ok vss) %vd(comp vss)]
+ [clk_d rst_n_d vin_ok_d comp_d] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* logic
Alogic [clk_d rst_n_d vin_ok_d comp_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d az_d uvlo_en_d comp_clk_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_control.vvp"]

* back to voltages
Aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d az_d uvlo_en_d comp_clk_d ready_d]
+ [trim4_v trim3_v trim2_v trim1_v trim0_v cal_v az_v uvlo_en_v comp_clk_v ready_v] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n

* output buffers
XM1 trim4_b trim4_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM2 trim4_b trim4_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM3 trim4 trim4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC switch
XM4 trim4 trim4_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM5 trim3_b trim3_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM6 trim3_b trim3_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM7 trim3 trim3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC switch
XM8 trim3 trim3_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM9 trim2_b trim2_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM10 trim2_b trim2_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM11 trim2 trim2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC switch
XM12 trim2 trim2_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM13 trim1_b trim1_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM14 trim1_b trim1_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM15 trim1 trim1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC switch
XM16 trim1 trim1_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM17 trim0_b trim0_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM18 trim0_b trim0_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM19 trim0 trim0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the DAC switch
XM20 trim0 trim0_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM21 cal_b cal_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM22 cal_b cal_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM23 cal cal_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a level shifter
XM24 cal cal_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM25 az_b az_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM26 az_b az_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM27 az az_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a level shifter
XM28 az az_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM29 uvlo_en_b uvlo_en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM30 uvlo_en_b uvlo_en_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM31 uvlo_en uvlo_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the divider foot switch
XM32 uvlo_en uvlo_en_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

XM33 comp_clk_b comp_clk_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharper strobe edge
XM34 comp_clk_b comp_clk_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet
XM35 comp_clk comp_clk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two comparator clock inputs and wire
XM36 comp_clk comp_clk_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet

XM37 ready_b ready_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, light load
XM38 ready_b ready_v vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
XM39 ready ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pad-side flag
XM40 ready ready_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet

.ends
