# Tests of the trim record's reading of a sweep and of a corner's parameter file
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model trim_record.tcl]

set sweep "parameters dac_step 0.0016 eval_gain 10 comp_vos 0 ratio 1.5 follower_tau 5.5e-08
offset 3 -12.000000 code 23 ideal 23 residual -0.800000
offset 4 -8.000000 no_ready
offset 5 30.000000 code 0 ideal 0 residual 4.400000
offsets = 3
"

test parse-known {every offset line is read, no ready included} -body {
    trim_record::parse $sweep 3 5
} -result {{3 -12.000000 23 23 -0.800000} {4 -8.000000 {} {} {}} {5 30.000000 0 0 4.400000}}

test parse-missing {an offset left out is an error} -body {
    trim_record::parse [string map {"offset 4 -8.000000 no_ready\n" ""} $sweep] 3 5
} -returnCodes error -match glob -result {the sweep printed offsets 3 to 5 (2 lines), expected 3 to 5}

test parse-unfinished {a sweep without its closing count is an error} -body {
    trim_record::parse [string map {"offsets = 3\n" ""} $sweep] 3 5
} -returnCodes error -result {the sweep did not finish}

test parse-garbled-line {an offset line of another form is an error} -body {
    trim_record::parse [string map {"code 0 ideal" "code 0 best"} $sweep] 3 5
} -returnCodes error -result {garbled sweep line: "offset 5 30.000000 code 0 best 0 residual 4.400000"}

test parse-garbled-value {a value that is not a number is an error} -body {
    trim_record::parse [string map {"residual -0.800000" "residual nan"} $sweep] 3 5
} -returnCodes error -result {garbled value "nan" in the sweep}

test parameters-missing {a corner without a file runs at the model's defaults} -setup {
    set here [pwd]
    cd [file join $root]
} -body {
    lindex [trim_record::parameters no_such_corner] 0
} -cleanup {
    cd $here
} -result {}

test parameters-file {plusargs are read a line each, comments left out} -setup {
    close [file tempfile folder]
    file delete $folder
    file mkdir [file join $folder model corners]
    set channel [open [file join $folder model corners slow.args] w]
    puts $channel "# slow corner\n+dac_step=1.4e-3\n\n+eval_gain=7.5  # from the trim bench"
    close $channel
    set here [pwd]
    cd $folder
} -body {
    trim_record::parameters slow
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{+dac_step=1.4e-3 +eval_gain=7.5} model/corners/slow.args}

test parameters-garbled {a line that is not a plusarg is an error} -setup {
    close [file tempfile folder]
    file delete $folder
    file mkdir [file join $folder model corners]
    set channel [open [file join $folder model corners fast.args] w]
    puts $channel "dac_step 1.8e-3"
    close $channel
    set here [pwd]
    cd $folder
} -body {
    trim_record::parameters fast
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -result {model/corners/fast.args: "dac_step 1.8e-3" is not a plusarg}

cleanupTests
