* Newslew top level: connects the leaf cells, no devices of its own

* analog part; the logic drives it at VDDL levels
.subckt newslew_analog vin vss vout vref vddl fb fb_in trim4 trim3 trim2 trim1 trim0 cal_l az_l uvlo_en comp_clk comp vin_ok
xbias vin vss ib_amp ib_dyn ib_dac bias_gen
xamp inp inn gate cal_out fold_a fold_b tail sense cal calb ib_amp ib_dac dac_ref vin vss error_amp
xdyn inp inn tail fold_a fold_b ib_dyn vin vss dynamic_bias
xdac fold_a fold_b trim4 trim3 trim2 trim1 trim0 dac_ref vddl vss trim_dac
xclamp dac_ref vss dac_clamp
xpass gate vin vout sense vss pass_device
xdiv vout fb vss divider
xsw fb_in vref cal_out inp inn cal calb az azb cmp_ref vin vss input_switch
xlscal cal_l cal calb vddl vin vss level_shifter
xlsaz az_l az azb vddl vin vss level_shifter
xcmp cal_out cmp_ref comp_clk comp vddl vss comparator
xfl cal_out az vss follower_load
xuvlo vin tap uvlo_en vref uvlo_ref vss uvlo_divider
xcmpu tap uvlo_ref comp_clk vin_ok vddl vss comparator
.ends newslew_analog

* whole circuit with power-on reset and the calibration logic
.subckt newslew vin vss vout vref vddl clk ready
xan vin vss vout vref vddl fb fb trim4 trim3 trim2 trim1 trim0 cal az uvlo_en comp_clk comp vin_ok newslew_analog
xpor vddl vss rst_n por
xlogic clk rst_n vin_ok comp trim4 trim3 trim2 trim1 trim0 cal az uvlo_en comp_clk ready vddl vss sar_control
.ends newslew
