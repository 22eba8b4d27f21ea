# Tests of the model's corner files: trim samples and the follower's time constant
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model corner_args.tcl]

set spec [file join [temporaryDirectory] corner_args_spec]
file delete -force $spec

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# two mismatch samples at tt, the second with its low end unsettled
write [file join $spec values.csv] "row,where,value,unit,netlist
evaluate_gain_mismatch,tt sample 1,12.5,,schematic
evaluate_gain_mismatch,tt sample 2,11.0,,schematic
"
write [file join $spec trim tt_sample_1 command.log] "offset_mv = 2.0
eval_gain = 12.5
reach_low_mv = -28.0
reach_high_mv = 24.7
reach_unsettled = 0
"
write [file join $spec trim tt_sample_2 command.log] "offset_mv = -1.0
eval_gain = 11.0
reach_high_mv = 25.0
reach_unsettled = 1
"

test trim-samples {both samples read, the unsettled one without a reach} -body {
    set samples [corner_args::trim_samples $spec tt]
    list [llength $samples] [dict get [lindex $samples 0] low] [dict get [lindex $samples 0] high] \
        [dict exists [lindex $samples 1] low] [dict get [lindex $samples 1] offset]
} -result {2 -28.0 24.7 0 -1.0}

test trim-samples-unsaid {a missing reach that the sample does not call unsettled fails} -body {
    write [file join $spec trim tt_sample_2 command.log] "offset_mv = -1.0
eval_gain = 11.0
reach_high_mv = 25.0
reach_unsettled = 0
"
    corner_args::trim_samples $spec tt
} -returnCodes error -match glob -result {*prints 1 of the two reach figures with reach_unsettled = 0}

# Follower from 0 V at 1 us towards 1.2 V with a 100 ns time constant, 1 ns steps
set folder [file join $spec follower tt]
set lines {}
set times {}
set values {}
for {set k 0} {$k <= 3500} {incr k} {
    set time [expr {$k * 1e-9}]
    set value [expr {$time < 1e-6 ? 0.0 : 1.2 * (1 - exp(-($time - 1e-6) / 100e-9))}]
    lappend lines [format "%.9e %.9e" $time $value]
    lappend times $time
    lappend values $value
}
write [file join $folder follower.dat] [join $lines \n]\n
lassign [measure::window $times $values 1e-6 2.5e-6] window_times window_values
set settle [measure::settle_time $window_times $window_values 1e-6 [measure::value_at $times $values 2.5e-6] 1e-3]
write [file join $folder run.log] "eval_gain = 14.0\n"
write [file join $folder post.log] [format "follower_settle_us = %.6f\n" [expr {1e6 * $settle}]]

test follower-tau {an exponential comes back with its own time constant} -body {
    set follower [corner_args::follower $spec tt]
    list [expr {abs([dict get $follower tau] / 100e-9 - 1) < 0.01}] [dict get $follower gain]
} -result {1 14.0}

test follower-left {the model's error at the end of the 0.5 us az is the exponential's} -body {
    set follower [corner_args::follower $spec tt]
    expr {abs([dict get $follower model_left] / (-1.2 * exp(-5.0)) - 1) < 0.05}
} -result 1

test follower-mismatch {a printed settling time that the waveform does not give fails} -body {
    write [file join $folder post.log] [format "follower_settle_us = %.6f\n" [expr {2e6 * $settle}]]
    corner_args::follower $spec tt
} -returnCodes error -match glob -result {follower settling reads *}

file delete -force $spec
cleanupTests
