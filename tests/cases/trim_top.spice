* Made-up top level for the trim bench's netlist reader
.subckt newslew_analog vin vss vout vref vddl fb fb_in trim1 trim0 cal_l uvlo_en comp_clk
+ comp vin_ok
xbias vin vss ib bias_gen
xamp inp inn cal_out ib vin vss error_amp
xsw fb_in vref cal_out inp inn vin vss input_switch
xdac inp inn trim1 trim0 vddl vss trim_dac
xls cal_l cal vddl vin vss level_shifter
xcmp cal_out vref comp_clk comp vddl vss comparator
xuvlo vin tap uvlo_en vss uvlo_divider
xcmpu tap vref comp_clk vin_ok vddl vss comparator
.ends newslew_analog

.subckt newslew vin vss vout vref vddl clk ready
xan vin vss vout vref vddl fb fb trim1 trim0 cal uvlo_en comp_clk comp vin_ok newslew_analog
.ends newslew
