* The calibration path from its leaf cells, with the amplifier's cal_out and the follower switch's
* cal_out input brought out apart so that a bench can break the follower loop between them.
.subckt calibrating vin vss vref vddl cal_amp cal_sw cal calb az azb trim4 trim3 trim2 trim1 trim0
xbias vin vss ib_amp ib_dyn ib_dac bias_gen
xamp inp inn gate cal_amp fold_a fold_b tail sense cal calb ib_amp ib_dac dac_ref vin vss error_amp
xdyn inp inn tail fold_a fold_b ib_dyn vin vss dynamic_bias
xdac fold_a fold_b trim4 trim3 trim2 trim1 trim0 dac_ref vddl vss trim_dac
xpass gate vin vout sense vss pass_device
xdiv vout fb vss divider
xsw fb vref cal_sw inp inn cal calb az azb cmp_ref vin vss input_switch
xcmp cal_amp cmp_ref vss comp vddl vss comparator
xfl cal_amp az vss follower_load
rload vout vss 1.8k
.ends calibrating
