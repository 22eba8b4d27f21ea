# Known-answer tests of benches/lib/measure.tcl
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}
proc flat {list} {
    if {[llength $list] == 1 && [lindex $list 0] eq $list} {
        return $list
    }
    set result {}
    foreach item $list {
        lappend result {*}[flat $item]
    }
    return $result
}
customMatch near {apply {{expected actual} {
    set expected [flat $expected]
    set actual [flat $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || ![near $a $e]} {
            return 0
        }
    }
    return 1
}}}

# wrdata files

test read-pairs {header-less x/y pairs} -body {
    set data [measure::read_wrdata [file join $cases wrdata_pairs.dat] 2]
    list [dict get $data time] [dict get $data values]
} -match near -result {{0 1e-7 3e-7 7e-7} {{0 0.5 1.5 2.0} {1.8 1.7 1.4 1.2}}}

test read-pairs-names {pairs with the vecnames header} -body {
    set data [measure::read_wrdata [file join $cases wrdata_pairs_names.dat] 2]
    list [dict get $data names] [lindex [dict get $data values] 1 3]
} -result {{v(a) v(b)} 1.20000000e+00}

test read-single-names {single scale with the vecnames header} -body {
    set data [measure::read_wrdata [file join $cases wrdata_single_names.dat] 2]
    list [dict get $data names] [dict get $data time] [dict get $data values]
} -result {{v(a) v(b)} {0.00000000e+00 1.00000000e-07 3.00000000e-07 7.00000000e-07} {{0.00000000e+00 5.00000000e-01 1.50000000e+00 2.00000000e+00} {1.80000000e+00 1.70000000e+00 1.40000000e+00 1.20000000e+00}}}

test read-missing {a missing file is an error} -body {
    measure::read_wrdata [file join $cases no_such_file.dat] 2
} -returnCodes error -match glob -result {*does not exist*}

test read-empty {an empty file is an error} -setup {
    close [file tempfile empty .dat]
} -body {
    measure::read_wrdata $empty 2
} -cleanup {
    file delete $empty
} -returnCodes error -match glob -result {*holds no data*}

test read-comment-only {a file with no data row is an error} -body {
    measure::read_wrdata [file join $cases wrdata_comment_only.dat] 2
} -returnCodes error -match glob -result {*holds no data*}

test read-short-row {a row with a missing column is an error} -body {
    measure::read_wrdata [file join $cases wrdata_short_row.dat] 2
} -returnCodes error -match glob -result {*line 4: 3 columns*}

test read-too-few-vectors {asking for more vectors than the file has} -body {
    measure::read_wrdata [file join $cases wrdata_pairs.dat] 3
} -returnCodes error -match glob -result {*4 columns, expected 6*}

test read-too-many-vectors {asking for fewer vectors than the file has} -body {
    measure::read_wrdata [file join $cases wrdata_pairs.dat] 1
} -returnCodes error -match glob -result {*4 columns, expected 2*}

test read-header-count {a header that fits neither layout} -body {
    measure::read_wrdata [file join $cases wrdata_pairs_names.dat] 3
} -returnCodes error -match glob -result {*fit neither*}

test read-single-count {a single-scale header for the wrong count} -body {
    measure::read_wrdata [file join $cases wrdata_single_names.dat] 1
} -returnCodes error -match glob -result {*fit neither*}

test read-nan {nan is refused} -body {
    measure::read_wrdata [file join $cases wrdata_nan.dat] 2
} -returnCodes error -match glob -result {*non-numeric field "nan"*}

test read-bad-field {a truncated exponent is refused} -body {
    measure::read_wrdata [file join $cases wrdata_bad_field.dat] 2
} -returnCodes error -match glob -result {*non-numeric field "1.50000000e+"*}

test read-scale-mismatch {pairs with different scales} -body {
    measure::read_wrdata [file join $cases wrdata_scale_mismatch.dat] 2
} -returnCodes error -match glob -result {*scale of vector 2*}

test read-backwards {time must not go backwards} -body {
    measure::read_wrdata [file join $cases wrdata_backwards.dat] 2
} -returnCodes error -match glob -result {*backwards*}

test read-bad-count {the vector count must be a positive integer} -body {
    measure::read_wrdata [file join $cases wrdata_pairs.dat] 0
} -returnCodes error -match glob -result {*positive integer*}

# value_at

test value-between {a value between samples is interpolated} -body {
    measure::value_at {0 1e-6 4e-6} {0 1.8 0.3} 2.5e-6
} -match near -result 1.05

test value-step {a step written as two rows at one time reads the later row} -body {
    measure::value_at {0 1e-6 1e-6 2e-6} {0 0 1.8 1.8} 1e-6
} -match near -result 1.8

test value-outside {a time before the waveform is an error} -body {
    measure::value_at {0 1e-6} {0 1.8} -1e-9
} -returnCodes error -match glob -result {*outside*}

# crossing, on a triangle with uneven steps

set triangle_t {0 0.1 0.4 1.0}
set triangle_v {0 2 0 2}

test crossing-rise {first rise} -body {
    measure::crossing $triangle_t $triangle_v 1 rise
} -match near -result 0.05

test crossing-fall {first fall} -body {
    measure::crossing $triangle_t $triangle_v 1 fall
} -match near -result 0.25

test crossing-either {either takes the first of both} -body {
    measure::crossing $triangle_t $triangle_v 1.5 either 0.09
} -match near -result 0.175

test crossing-after-start {start time skips earlier edges} -body {
    measure::crossing $triangle_t $triangle_v 1 rise 0.05
} -match near -result 0.7

test crossing-start-above {starting above the level is no rise} -body {
    measure::crossing $triangle_t $triangle_v 0.5 rise 0.2
} -match near -result 0.55

test crossing-level {the level moves the answer} -body {
    measure::crossing $triangle_t $triangle_v 0.5 rise
} -match near -result 0.025

test crossing-never {no crossing is an error} -body {
    measure::crossing $triangle_t $triangle_v 3 rise
} -returnCodes error -match glob -result {*never crosses*}

test crossing-never-after {no crossing after the start is an error} -body {
    measure::crossing $triangle_t $triangle_v 1 fall 0.3
} -returnCodes error -match glob -result {*never crosses*}

test crossing-direction {an unknown direction is an error} -body {
    measure::crossing $triangle_t $triangle_v 1 up
} -returnCodes error -match glob -result {*direction*}

test crossing-start-outside {a start time past the end is an error} -body {
    measure::crossing $triangle_t $triangle_v 1 rise 2.0
} -returnCodes error -match glob -result {*outside*}

test crossing-lengths {unequal list lengths are an error} -body {
    measure::crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times but 2 values*}

test crossing-garbled {a non-numeric value is an error} -body {
    measure::crossing {0 1 2} {0 x 2} 0.5 rise
} -returnCodes error -match glob -result {*not a number*}

test crossing-empty {an empty waveform is an error} -body {
    measure::crossing {} {} 0.5 rise
} -returnCodes error -match glob -result {*0 points*}

# settle_time

set settle_t {0 1 2 3 4 5}

test settle-from-below {entry through the lower band edge} -body {
    measure::settle_time $settle_t {0 1.5 0.8 1.05 0.98 1.0} 0 1.0 0.1
} -match near -result 2.4

test settle-start {the answer counts from the start time} -body {
    measure::settle_time $settle_t {0 1.5 0.8 1.05 0.98 1.0} 1 1.0 0.1
} -match near -result 1.4

test settle-from-above {entry through the upper band edge} -body {
    measure::settle_time {0 1 2 3} {2 1.2 1.08 1.0} 0 1.0 0.1
} -match near -result [expr {1 + 0.1 / 0.12}]

test settle-band {a wider band settles sooner} -body {
    measure::settle_time $settle_t {0 1.5 0.8 1.05 0.98 1.0} 0 1.0 0.3
} -match near -result [expr {1 + 0.2 / 0.7}]

test settle-already {inside the band from the start} -body {
    measure::settle_time $settle_t {1 1.5 0.95 1.05 0.98 1.0} 2 1.0 0.1
} -match near -result 0

test settle-never {still outside at the end is an error} -body {
    measure::settle_time $settle_t {0 1.5 0.8 1.05 0.98 1.2} 0 1.0 0.1
} -returnCodes error -match glob -result {*does not settle*}

test settle-empty-window {a start at the end is an error} -body {
    measure::settle_time $settle_t {0 1.5 0.8 1.05 0.98 1.0} 5 1.0 0.1
} -returnCodes error -match glob -result {*empty window*}

test settle-band-sign {a band of zero is an error} -body {
    measure::settle_time $settle_t {0 1.5 0.8 1.05 0.98 1.0} 0 1.0 0
} -returnCodes error -match glob -result {*positive*}

# undershoot and overshoot

set step_t {0 1 2 3 4}
set step_v {1.8 1.6 1.9 2.1 1.8}

test undershoot-whole {depth below the reference} -body {
    measure::undershoot $step_t $step_v 1.8 0 4
} -match near -result 0.2

test overshoot-whole {height above the reference} -body {
    measure::overshoot $step_t $step_v 1.8 0 4
} -match near -result 0.3

test overshoot-window-end {an interpolated window end counts} -body {
    measure::overshoot $step_t $step_v 1.8 0 2.5
} -match near -result 0.2

test undershoot-window-start {an interpolated window start counts} -body {
    measure::undershoot $step_t $step_v 1.8 1.5 4
} -match near -result 0.05

test undershoot-above {a signal above the reference gives a negative depth} -body {
    measure::undershoot $step_t $step_v 1.5 0 4
} -match near -result -0.1

test overshoot-empty {an empty window is an error} -body {
    measure::overshoot $step_t $step_v 1.8 2 2
} -returnCodes error -match glob -result {*empty window*}

test undershoot-outside {a window past the end is an error} -body {
    measure::undershoot $step_t $step_v 1.8 1 5
} -returnCodes error -match glob -result {*outside*}

# average

test average-triangle {trapezoidal mean with uneven steps} -body {
    measure::average {0 1 3} {0 2 0} 0 3
} -match near -result 1.0

test average-window {mean over a window with interpolated ends} -body {
    measure::average {0 1 3} {0 2 0} 0.5 2
} -match near -result 1.5

test average-constant {a constant averages to itself} -body {
    measure::average {0 1e-6 3e-6} {1.8 1.8 1.8} 1e-6 3e-6
} -match near -result 1.8

test average-garbled {a bad window bound is an error} -body {
    measure::average {0 1 3} {0 2 0} 0 abc
} -returnCodes error -match glob -result {*not a number*}

# codes

set bit_t {0 1e-6 2e-6}
set bits {{0 1.8 1.8} {1.8 0.1 0.1} {0 1.7 1.7} {0 1.0 1.0} {1.8 0.8 0.8}}

test code-msb-first {MSB first, threshold at half the logic level} -body {
    measure::code_from_bits $bit_t $bits 1.5e-6 1.8
} -result 22

test code-interpolated {a sample between points is interpolated} -body {
    measure::code_from_bits $bit_t $bits 0.4e-6 1.8
} -result 9

test code-threshold {the logic level sets the threshold} -body {
    measure::code_from_bits $bit_t $bits 1.5e-6 2.2
} -result 20

test code-outside {a sample time outside the waveform is an error} -body {
    measure::code_from_bits $bit_t $bits 3e-6 1.8
} -returnCodes error -match glob -result {*outside*}

test code-no-bits {no bit waveform is an error} -body {
    measure::code_from_bits $bit_t {} 1e-6 1.8
} -returnCodes error -match glob -result {*no bit*}

test code-short-bit {a bit shorter than the scale is an error} -body {
    measure::code_from_bits $bit_t {{0 1.8 1.8} {0 1.8}} 1e-6 1.8
} -returnCodes error -match glob -result {*3 times but 2 values*}

# Clock rising at 1, 3 and 5; the code is 1, then 3 from 1.05, 2 from 3.05
# and 0 from 5.05, so the sign of the delay matters
set clock_t {0 0.99 1.01 1.04 1.06 1.99 2.01 2.99 3.01 3.04 3.06 3.99 4.01 4.99 5.01 5.04 5.06 6}
set clock_v {0 0 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8 0 0 1.8 1.8 1.8 1.8}
set clock_bits [list \
    {0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0} \
    {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 0 0 0 0 0 0 0 0}]

test edges-before {codes just before each rising edge} -body {
    measure::codes_at_edges $clock_t $clock_v $clock_bits 1.8 -0.1
} -match near -result {1 1 3 3 5 2}

test edges-after {codes after each rising edge} -body {
    measure::codes_at_edges $clock_t $clock_v $clock_bits 1.8 0.5
} -match near -result {1 3 3 2 5 0}

test edges-window {only edges inside the window} -body {
    measure::codes_at_edges $clock_t $clock_v $clock_bits 1.8 -0.1 2 4.5
} -match near -result {3 3}

test edges-none {a clock without a rising edge is an error} -body {
    measure::codes_at_edges {0 1 2} {1.8 1.8 0} {{0 0 0}} 1.8 0
} -returnCodes error -match glob -result {*no rising edge*}

test edges-sample-outside {a delay past the end is an error} -body {
    measure::codes_at_edges $clock_t $clock_v $clock_bits 1.8 1.5
} -returnCodes error -match glob -result {*outside*}

# worst

test worst-negative-last {negative of largest magnitude, second} -body {
    measure::worst {2 -5}
} -result {-5 1}

test worst-negative-first {negative of largest magnitude, first} -body {
    measure::worst {-5 2}
} -result {-5 0}

test worst-positive-first {positive of largest magnitude, first} -body {
    measure::worst {5 -2}
} -result {5 0}

test worst-positive-last {positive of largest magnitude, last} -body {
    measure::worst {-2 5}
} -result {5 1}

test worst-middle {largest in the middle of three} -body {
    measure::worst {1.5 -3.25 2}
} -result {-3.25 1}

test worst-tie {a tie in magnitude keeps the first} -body {
    list [measure::worst {3 -3}] [measure::worst {-3 3}]
} -result {{3 0} {-3 0}}

test worst-empty {an empty list is an error} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-garbled {a non-numeric entry is an error} -body {
    measure::worst {1 two 3}
} -returnCodes error -match glob -result {*not a number*}

# Command bench helpers

test setting-present {a setting from the environment comes back as given} -body {
    set ::env(NEWSLEW_TEST_SETTING) 1.62
    measure::setting NEWSLEW_TEST_SETTING
} -result 1.62

test setting-missing {an unset or empty setting is an error that names it} -body {
    set ::env(NEWSLEW_TEST_SETTING) {}
    measure::setting NEWSLEW_TEST_SETTING
} -returnCodes error -result {NEWSLEW_TEST_SETTING is not set}

set simulate_folder [file join [file dirname [info script]] .. build measure_test]
file mkdir $simulate_folder

test simulate-known {a divider of 1 k and 3 k on 4 V prints 3 V, and the deck is kept} -body {
    lassign [measure::simulate $simulate_folder divider "divider\nv1 a 0 4\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"] output notes
    list [regexp -line {^v\(b\) = 3\.0+e\+00$} $output] [file exists [file join $simulate_folder divider.sp]]
} -result {1 1}

test simulate-broken {a deck ngspice cannot read fails with the log's path} -body {
    measure::simulate $simulate_folder broken "broken\nv1 a 0\n.control\nop\nquit 1\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed (*), see *broken.log}

cleanupTests
