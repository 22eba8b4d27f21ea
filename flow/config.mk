# sar_control on sky130hd, stock OpenROAD flow scripts
export DESIGN_NAME = sar_control
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_control.sv $(DESIGN_DIR)/../rtl/clock_gate.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_control.sdc

# SystemVerilog front end. OPENROAD_CLKGATE maps a clock gate written as that module
# onto sky130_fd_sc_hd__dlclkp_1; without the define the platform's map file makes it a wire.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# per-corner slack into reports/6_corners.rpt
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
