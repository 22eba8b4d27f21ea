# Tests of the trim bench: its decks on stand-in circuits, and its reading of the ngspice logs
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches trim.tcl]
source $script
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
set comparator_log [case_text trim_comparator_standin.log]
set search_log [case_text trim_search_standin.log]
set top [case_text trim_top.spice]

# A case log with one line replaced
proc edited {log old new} {
    if {[string first $old $log] < 0} {
        error "test setup: \"$old\" is not in the log"
    }
    return [string map [list $old $new] $log]
}

proc bisection_of {text} {
    trim::bisection [trim::results $text] 1.8
}

proc search_code_of {text {offset 0.0036}} {
    trim::search_code [trim::results $text] $offset
}

proc figures_of {text} {
    trim::figures [trim::results $text] 0.0036
}

# Decks on the stand-ins run in a scratch folder
set scratch [file join $root build trim_work tests]
file mkdir $scratch
set standin [file join $cases trim_standin.spice]
set header [file join $scratch header.spice]
set channel [open $header w]
puts $channel "* stand-ins need no models"
close $channel
regexp -line {^\.subckt trim_analog (.*)$} [case_text trim_standin.spice] -> standin_ports

proc standin_search {offset} {
    lassign [measure::simulate $::scratch search [trim::search_deck $::header $::standin {} $::standin_ports 1.8 $offset]] text notes
    trim::check_log "$text\n$notes"
    return $text
}

# Netlist of the calibration path

test analog-netlist {UVLO parts dropped, trim comparator first, unused ports dropped} -body {
    trim::analog_netlist $top
} -result [list {.subckt trim_analog vin vss vref vddl fb_in trim1 trim0 cal_l comp_clk comp
xcmp cal_out vref comp_clk comp vddl vss comparator
xbias vin vss ib bias_gen
xamp inp inn cal_out ib vin vss error_amp
xsw fb_in vref cal_out inp inn vin vss input_switch
xdac inp inn trim1 trim0 vddl vss trim_dac
xls cal_l cal vddl vin vss level_shifter
.ends trim_analog
} {vin vss vref vddl fb_in trim1 trim0 cal_l comp_clk comp}]

test analog-netlist-missing {a top level without newslew_analog is an error} -body {
    trim::analog_netlist [string map {newslew_analog other_analog} $top]
} -returnCodes error -result {no newslew_analog subcircuit in the top level}

test analog-netlist-two-comparators {two comparators on cal_out are an error} -body {
    trim::analog_netlist [edited $top "xcmpu tap vref" "xcmpu cal_out vref"]
} -returnCodes error -result {expected one comparator on cal_out in newslew_analog, found 2}

test analog-netlist-no-end {a subcircuit without .ends is an error} -body {
    trim::analog_netlist [string map {.ends {}} $top]
} -returnCodes error -result {newslew_analog has no .ends}

set switch "* made-up input switch\n.subckt input_switch vref cal_out cmp_ref vss\nXM1 cal_out az fmid fmid sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5\nXRK vref cmp_ref vss sky130_fd_pr__res_high_po w=1 l=307 \$ 100 kohm\nXCK cmp_ref vss\n+ sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5\n.ends\n"

test comparator-reference {the reference input's own network, from the input switch} -body {
    trim::comparator_reference [edited $top "xcmp cal_out vref" "xcmp cal_out cmp_ref"] $switch
} -result {cmp_ref {{XRK vref cmp_ref 0 sky130_fd_pr__res_high_po w=1 l=307} {XCK cmp_ref 0 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5}}}

test comparator-reference-vref {a reference on VREF needs nothing more} -body {
    trim::comparator_reference $top $switch
} -result {vref {}}

test comparator-reference-missing {a reference that the input switch does not drive is an error} -body {
    trim::comparator_reference [edited $top "xcmp cal_out vref" "xcmp cal_out other_ref"] $switch
} -returnCodes error -result {the trim comparator's reference other_ref is not in the input switch}

test instance {vss on ground and both feedback inputs on fb} -body {
    trim::instance {vin vss vout fb fb_in comp}
} -result {xdut vin 0 vout fb fb comp trim_analog}

# Deck pieces

test code-lines {trim sources of code 21, MSB first} -body {
    trim::code_lines 21 1.8
} -result {{alter vtrim4 dc = 1.8} {alter vtrim3 dc = 0} {alter vtrim2 dc = 1.8} {alter vtrim1 dc = 0} {alter vtrim0 dc = 1.8}}

test code-lines-low {trim sources of code 6} -body {
    trim::code_lines 6 1.62
} -result {{alter vtrim4 dc = 0} {alter vtrim3 dc = 0} {alter vtrim2 dc = 1.62} {alter vtrim1 dc = 1.62} {alter vtrim0 dc = 0}}

test comparator-deck-shape {one session, comparator first, one thread, tight tolerance} -body {
    set deck [trim::comparator_deck /h.spice /n.spice 1.8]
    list [lindex [split $deck \n] 0] [regexp -all -line {^\.control$} $deck] \
        [regexp -all -line {^\.endc$} $deck] [lindex [regexp -all -inline -line {^[xX]\S*} $deck] 0] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^option reltol=1e-5$} $deck]
} -result {{Newslew trim comparator offset, one mismatch sample} 1 1 xcmp 1 1}

test search-deck-shape {one session, one thread, no transient op, the analog top first} -body {
    set deck [trim::search_deck /h.spice /n.spice ".subckt trim_analog a vss\n.ends" {a vss} 1.8 0.001]
    list [lindex [split $deck \n] 0] [regexp -all -line {^\.control$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^optran 1 1 1 0 0 0$} $deck] \
        [lindex [regexp -all -inline -line {^[xX].*$} $deck] 0] [regexp -line {^let offset = 0.001$} $deck]
} -result {{Newslew trim search and regulation, one mismatch sample} 1 1 1 {xdut a 0 trim_analog} 1}

test search-deck-supplies {VIN ramps up through 2.3, 3.3 and 5.5 V, trimmed and untrimmed} -body {
    set deck [trim::search_deck /h.spice /n.spice ".subckt trim_analog a vss\n.ends" {a vss} 1.62 0.001]
    lmap {match from to} [regexp -all -inline -line {^\s*alter @vin\[pwl\] = \[ 0 (\S+) \$&start \S+ \$&next (\S+) \]$} $deck] {
        list $from $to
    }
} -result {{2.15 2.3} {2.3 3.3} {3.3 5.5} {2.15 2.3} {2.3 3.3} {3.3 5.5}}

# Decks on the stand-ins: a comparator that trips at 3.1 mV, a follower offset of
# -12.3 mV + 0.8 mV x code with an evaluate gain of 12, and VOUT of
# 1.8 V + 1 mV x (code - 15) + 0.5 mV/V x (VIN - 3.3 V)

test comparator-standin {the bisection finds the 3.1 mV threshold within one step} -body {
    lassign [measure::simulate $scratch comparator [trim::comparator_deck $header $standin 1.8]] text notes
    trim::check_log "$text\n$notes"
    set offset [bisection_of $text]
    expr {abs($offset - 0.0031) < 2e-5 ? "ok" : "offset $offset"}
} -result ok

test search-standin {code, gain, reach and errors of the stand-in} -body {
    set values [trim::results [standin_search 0.0036]]
    set figures [trim::figures $values 0.0036]
    set gain [dict get $figures eval_gain]
    list [dict remove $figures eval_gain offset_mv] [expr {abs($gain - 12) < 0.24}] \
        [trim::unsettled [trim::points $values]]
} -result {{error_mv 1.100 untrimmed_mv 2.100 code 15 code_margin 15 power_up_us 45.0 error_2v3_mv -0.500 error_3v3_mv 0.000 error_5v5_mv 1.100 reach_low_mv -12.300 reach_high_mv 12.500 reach_unsettled 0} 1 {}}

test search-standin-offset-sign {a negative comparator offset moves the code down} -body {
    dict get [trim::figures [trim::results [standin_search -0.006]] -0.006] code
} -result 14

# Comparator bisection, recomputed from its steps

test bisection {offset of the stand-in log} -body {
    bisection_of $comparator_log
} -result 0.003095703125

test bisection-swapped {a decision that went the wrong way is an error} -body {
    bisection_of [edited $comparator_log "step = 4 0.0025 0" "step = 4 0.0025 1.8"]
} -returnCodes error -result {comparator step 5 tried 0.00375 V, the bisection gives 0.00125 V}

test bisection-offset-doubled {an offset that is not the last bracket's middle is an error} -body {
    bisection_of [edited $comparator_log "offset = 0.0030957" "offset = 0.0061914"]
} -returnCodes error -result {comparator offset printed as 0.0061914 V, the steps give 0.0030957 V}

test bisection-offset-sign {an offset of the wrong sign is an error} -body {
    bisection_of [edited $comparator_log "offset = 0.0030957" "offset = -0.0030957"]
} -returnCodes error -result {comparator offset printed as -0.0030957 V, the steps give 0.0030957 V}

test bisection-missing-step {a missing step is an error} -body {
    bisection_of [edited $comparator_log "@ comparator_step = 6 0.003125 1.8\n" {}]
} -returnCodes error -result {comparator bisection has 11 steps, expected 12}

test bisection-garbled {a step that is not a number is an error} -body {
    bisection_of [edited $comparator_log "step = 7 0.0028125 0" "step = 7 nan 0"]
} -returnCodes error -result {comparator_step is not a number: "7 nan 0"}

test bisection-stuck {a comparator that never decides high is an error} -body {
    bisection_of [edited $comparator_log "comparator_high = 1.8" "comparator_high = 0"]
} -returnCodes error -result {comparator does not decide both ways across the search span}

test bisection-unfinished {a log without the last echo is an error} -body {
    bisection_of [edited $comparator_log "@ done = 1\n" {}]
} -returnCodes error -result {ngspice printed no done}

# SAR search, recomputed from its trials

test search-code {code of the stand-in log} -body {
    search_code_of $search_log
} -result 15

test search-code-swapped {a trial after a swapped decision is an error} -body {
    search_code_of [edited $search_log "trial = 8 -0.0059" "trial = 24 -0.0059"]
} -returnCodes error -result {search tried code 24 where the earlier trials give 8}

test search-code-offset-sign {the same trials against a negative offset disagree} -body {
    search_code_of $search_log -0.01
} -returnCodes error -result {search printed code 15, the trials give 14}

test search-code-last {a last bit that went the wrong way is an error} -body {
    search_code_of [edited $search_log "@ code = 15" "@ code = 14"]
} -returnCodes error -result {search printed code 14, the trials give 15}

test search-code-tie-last {the last trial on the threshold takes the printed code} -body {
    set text [edited $search_log "trial = 15 -0.0003" "trial = 15 0.000302814"]
    list [search_code_of $text] [search_code_of [edited $text "@ code = 15" "@ code = 14"]]
} -result {15 14}

test search-code-short {a missing trial is an error} -body {
    search_code_of [edited $search_log "@ trial = 14 -0.0011\n" {}]
} -returnCodes error -result {search has 4 trials, expected 5}

# Output error at each supply

test deviations {signed errors in the order of the supplies} -body {
    trim::deviations [trim::results $search_log] error
} -result {-0.0005 0 0.0011}

test worst-last {the worst can be the last supply} -body {
    trim::worst_deviation [trim::results $search_log] error
} -result 0.0011

test worst-first {the worst can be the first supply, and negative} -body {
    trim::worst_deviation [trim::results [edited $search_log "@ error = 2.3 -0.0005" "@ error = 2.3 -0.0021"]] error
} -result 0.0021

test worst-untrimmed {the worst of the untrimmed errors} -body {
    trim::worst_deviation [trim::results $search_log] untrimmed
} -result 0.0021

test deviations-missing {a supply without a point is an error} -body {
    trim::deviations [trim::results [edited $search_log "@ error = 3.3 0\n" {}]] error
} -returnCodes error -result {error was printed for VIN 2.3, 5.5 instead of 2.3, 3.3, 5.5}

test deviations-garbled {an error that is not a number is an error} -body {
    trim::deviations [trim::results [edited $search_log "@ error = 5.5 0.0011" "@ error = 5.5 inf"]] error
} -returnCodes error -result {error at VIN 5.5 is not a number: "5.5 inf"}

# Settled points

test points-garbled {a point that is not a number is an error} -body {
    trim::points [trim::results [edited $search_log "point = search_2 -0.0027" "point = search_2 x"]]
} -returnCodes error -result {point search_2 is not a number: "search_2 x 1.06426E-12 20e-6"}

test points-missing {a missing point is an error} -body {
    trim::points [trim::results [edited $search_log "@ point = middle_again 0.0005 0 20e-6\n" {}]]
} -returnCodes error -result {ngspice printed no point middle_again}

test points-twice {a point printed twice is an error} -body {
    trim::points [trim::results [edited $search_log "@ point = slope" "@ point = middle"]]
} -returnCodes error -result {point middle was printed twice}

test unsettled {the points that drifted more than their tolerance} -body {
    set text [edited $search_log "point = search_1 -0.0011 5.24913E-13" "point = search_1 -0.0011 2.1e-05"]
    set text [edited $text "point = error_5.5 0.0011 0 50e-6" "point = error_5.5 0.0011 4.9e-05 50e-6"]
    trim::unsettled [trim::points [trim::results $text]]
} -result search_1

# Figures

test figures {every figure of the stand-in log} -body {
    figures_of $search_log
} -result {error_mv 1.100 untrimmed_mv 2.100 code 15 code_margin 15 offset_mv 3.600 eval_gain 11.889 power_up_us 45.0 error_2v3_mv -0.500 error_3v3_mv 0.000 error_5v5_mv 1.100 reach_low_mv -12.300 reach_high_mv 12.500 reach_unsettled 0}

test figures-reach-unsettled {an end of the DAC that did not settle gives no reach} -body {
    set figures [figures_of [edited $search_log "point = low_end -0.0123 0" "point = low_end -0.0123 0.003"]]
    list [dict exists $figures reach_low_mv] [dict get $figures reach_high_mv] [dict get $figures reach_unsettled]
} -result {0 12.500 1}

test figures-gain {a gain that is not evaluate over follow is an error} -body {
    figures_of [edited $search_log "gain = -0.0051 -0.0606312 11.8885" "gain = -0.0051 -0.0606312 23.777"]
} -returnCodes error -result {evaluate gain 23.777 is not -0.0606312 / -0.0051}

test figures-negative-gain {a negative gain is an error} -body {
    figures_of [edited $search_log "gain = -0.0051 -0.0606312 11.8885" "gain = -0.0051 0.0606312 -11.8885"]
} -returnCodes error -result {evaluate gain -11.8885 is not positive}

test figures-small-follow {a follower offset too small for a gain is an error} -body {
    figures_of [edited $search_log "gain = -0.0051 -0.0606312 11.8885" "gain = -0.00011 -0.0013 11.8"]
} -returnCodes error -result {follower offset -0.00011 V at the gain code is too small for a gain}

test figures-large-follow {a follower offset of tens of mV is an error, either sign} -body {
    list [catch {figures_of [edited $search_log "gain = -0.0051 -0.0606312 11.8885" "gain = 0.0215 0.25 11.6"]} message] $message \
        [catch {figures_of [edited $search_log "gain = -0.0051 -0.0606312 11.8885" "gain = -0.0215 -0.25 11.6"]} message] $message
} -result {1 {follower offset 0.0215 V at the gain code: the amplifier does not follow} 1 {follower offset -0.0215 V at the gain code: the amplifier does not follow}}

test figures-saturated {an evaluate swing beyond 0.5 V is an error} -body {
    figures_of [edited $search_log "gain = -0.0051 -0.0606312 11.8885" "gain = -0.0051 -0.61 119.608"]
} -returnCodes error -result {cal_out moves -0.61 V in the evaluate phase, beyond small signal}

test figures-draw {a mid-scale offset that moves after reset is an error} -body {
    figures_of [edited $search_log "point = middle_again 0.0005" "point = middle_again 0.000525"]
} -returnCodes error -result {mid-scale offset moved from 0.0005 to 0.000525 V after reset: the mismatch draw changed}

test figures-cal-low {cal low in calibration is an error} -body {
    set text [edited $search_log "@ point = slope" "@ levels = 1 1 0.4 2.15 2.15\n@ point = slope"]
    figures_of $text
} -returnCodes error -result {cal is at 0.4 V with VIN at 2.15 V, expected high}

test figures-az-high {az high in regulation is an error} -body {
    set text [edited $search_log "@ error = 3.3 0" "@ levels = 0 0 0 3.2 3.3\n@ error = 3.3 0"]
    figures_of $text
} -returnCodes error -result {az is at 3.2 V with VIN at 3.3 V, expected low}

test figures-code-reach {a code at an end of the DAC shows as no margin} -body {
    set text $search_log
    foreach {old new} {"trial = 16 0.0005" "trial = 16 -0.0005" "trial = 8 -0.0059" "trial = 24 -0.0059"
                       "trial = 12 -0.0027" "trial = 28 -0.0027" "trial = 14 -0.0011" "trial = 30 -0.0011"
                       "trial = 15 -0.0003" "trial = 31 -0.0003" "code = 15" "code = 31"} {
        set text [edited $text $old $new]
    }
    dict get [figures_of $text] code_margin
} -result 0

test figures-power-up {a log without the power-up time is an error} -body {
    figures_of [edited $search_log "@ power_up = 4.5005E-05\n" {}]
} -returnCodes error -result {ngspice printed no power_up}

test figures-unfinished {a log without the last echo is an error} -body {
    figures_of [edited $search_log "@ done = 1\n" {}]
} -returnCodes error -result {ngspice printed no done}

# Log checks and what is printed

test check-log-aborted {an aborted transient voids the run} -body {
    trim::check_log [case_text trim_aborted.log]
} -returnCodes error -result {ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.02e-07, timestep = 1.25e-19: trouble with node "xdut.cal_out"}

test check-log-pause {a stop of the transient is no failure} -body {
    trim::check_log "7 : condition met: stop  when time > 4e-05\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
} -result {}

test check-log-not-paused {the same line without the interruption voids the run} -body {
    trim::check_log "doAnalyses: Too many iterations without convergence\n\ntran simulation(s) aborted\n"
} -returnCodes error -result {ngspice: doAnalyses: Too many iterations without convergence}

test transient-ops {each transient op is counted} -body {
    trim::transient_ops "Note: Transient op started\nNote: Transient op finished successfully\n  Note: Transient op started\n"
} -result 2

test printed {a clean sample prints every figure and no fallback} -body {
    trim::printed {error_mv 1.100 untrimmed_mv 2.100 code 15 error_2v3_mv -0.500} 0
} -result {{error_mv = 1.100} {untrimmed_mv = 2.100} {code = 15} {error_2v3_mv = -0.500} {fallbacks = 0}}

test printed-fallback {a sample with a fallback prints no output error} -body {
    trim::printed {error_mv 1.100 untrimmed_mv 2.100 code 15 error_2v3_mv -0.500 eval_gain 11.9} 2
} -result {{code = 15} {eval_gain = 11.9} {fallbacks = 2}}

# The script itself

test script-no-folder {no SIGNOFF_DIR exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh $script 2>@1} output]
    array set ::env $saved
    list $status $output
} -match glob -result {1 {trim: SIGNOFF_DIR is not set*}}

cleanupTests
