# Tests of the system_mismatch bench: its decks, the DC search on a stand-in, and its reading of both sessions
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches system_mismatch.tcl]
source $script
set cases [file join $root tests cases]

proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set logic [file_text [file join $root spice sar_control.spice]]
set system [file_text [file join $root benches system.sp]]
set dut [file_text [file join $root benches lib system_dut.spice]]
set standin [file join $cases system_mismatch_standin.spice]
set top [file_text [file join $cases system_mismatch_top.spice]]

# Follower values in mV as the search deck echoes them, one a code from 0
proc search_log {millivolts} {
    set lines {}
    set code 0
    foreach value $millivolts {
        lappend lines "@ follower = $code [expr {$value / 1000.0}]"
        incr code
    }
    return [join $lines \n]\n
}

# A straight line through the null: value at code 0 and step a code, in mV
proc line {first step} {
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        lappend values [expr {$first + $step * $code}]
    }
    return $values
}

proc volts {millivolts} {
    return [lmap value $millivolts {expr {$value / 1000.0}}]
}

# Netlist pieces

test held-logic-outputs {every output of the logic wrapper gets a source, in the bridge's order} -body {
    lindex [system_mismatch::held_logic $logic] 1
} -result {trim4 trim3 trim2 trim1 trim0 cal az uvlo_en comp_clk ready}

set buffers {}
for {set k 1} {$k <= 40} {incr k} {
    lappend buffers XM$k
}

test held-logic-buffers {the buffers stay in order, the code models and their models go} -body {
    set held [lindex [system_mismatch::held_logic $logic] 0]
    list [regexp -all -line -nocase {^\s*a} $held] [regexp -all -line {^\s*\.model} $held] \
        [lmap {match name} [regexp -all -inline -line {^(XM\d+) } $held] {set name}] \
        [regexp -all -inline -line {^vheld_\S+ \S+ vss dc 0$} $held] \
        [lindex [regexp -all -inline -line {^\S.*$} $held] end]
} -result [list 0 0 $buffers \
    {{vheld_trim4 trim4_v vss dc 0} {vheld_trim3 trim3_v vss dc 0} {vheld_trim2 trim2_v vss dc 0} {vheld_trim1 trim1_v vss dc 0} {vheld_trim0 trim0_v vss dc 0} {vheld_cal cal_v vss dc 0} {vheld_az az_v vss dc 0} {vheld_uvlo_en uvlo_en_v vss dc 0} {vheld_comp_clk comp_clk_v vss dc 0} {vheld_ready ready_v vss dc 0}} \
    .ends]

test held-logic-no-bridge {a wrapper without an output bridge is an error} -body {
    system_mismatch::held_logic [string map {dac_bridge other_bridge} $logic]
} -returnCodes error -result {the logic wrapper has no dac_bridge on its outputs}

test held-logic-unequal {an output bridge with more digital than analog nodes is an error} -body {
    system_mismatch::held_logic [string map {"ready_d\]\n+ \[trim4_v" "ready_d spare_d\]\n+ \[trim4_v"} $logic]
} -returnCodes error -match glob -result {the output bridge of the logic wrapper is not two equal vectors: *}

test cosim-logic {the Icarus build is the one given} -body {
    regexp -inline -line {^\.model sequencer .*$} [system_mismatch::cosim_logic $logic ./sar_control.vvp]
} -result {{.model sequencer d_cosim simulation="ivlng" sim_args=["./sar_control.vvp"]}}

test cosim-logic-missing {a wrapper without sim_args is an error} -body {
    system_mismatch::cosim_logic [string map {sim_args= args=} $logic] ./sar_control.vvp
} -returnCodes error -result {expected one sim_args in the logic wrapper, found 0}

test split-includes {includes by their last name, and the rest} -body {
    system_mismatch::split_includes ".include ../../spice/newslew.spice\nx1 a b c\n.INCLUDE \"/p/sar_control.spice\"\n"
} -result {{newslew.spice sar_control.spice} {x1 a b c
}}

test draw-devices {every MOS of the amplifier and of both comparators, under xan} -body {
    system_mismatch::draw_devices [file_text $standin] $top
} -result {xan.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5 xan.xcmp.xm1.msky130_fd_pr__nfet_g5v0d10v5 xan.xcmp.xm2.msky130_fd_pr__pfet_g5v0d10v5 xan.xcmpu.xm1.msky130_fd_pr__nfet_g5v0d10v5 xan.xcmpu.xm2.msky130_fd_pr__pfet_g5v0d10v5}

test draw-devices-first {only the first definition of a cell counts, as in ngspice} -body {
    set netlist "[file_text $standin]\n.subckt error_amp a vss\nXM7 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1\n.ends\n"
    lindex [system_mismatch::draw_devices $netlist $top] 0
} -result xan.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5

test draw-devices-no-instance {a cell that newslew_analog does not use is an error} -body {
    system_mismatch::draw_devices [file_text $standin] [string map {"error_amp\n" "other_amp\n"} $top]
} -returnCodes error -result {no instance of error_amp in newslew_analog}

# Decks

test startup-deck {the system deck with its includes written out and the draw before .endc} -body {
    set deck [system_mismatch::startup_deck /h.spice /n.spice $system $dut $top \
        [system_mismatch::cosim_logic $logic ./sar_control.vvp] {xan.xamp.xm1.mn}]
    set lines [split $deck \n]
    set end [lsearch $lines .endc]
    list [lindex $lines 0] [regexp -all -inline -line {^\.include.*$} $deck] \
        [regexp -line {^tran 1n \$&tstop$} $deck] [regexp -line {^wrdata system.dat } $deck] \
        [regexp -all -line {^\.subckt newslew } $deck] [regexp -line {^xdut vin 0 vout vref vddl clk ready newslew$} $deck] \
        [lrange $lines $end-4 $end]
} -result {{Newslew whole circuit under mismatch: start-up with the logic} {{.include /h.spice} {.include /n.spice}} 1 1 1 1 {{wrdata follower.dat v(xdut.az) v(xdut.xan.cal_out) v(xdut.xan.cmp_ref)} {let draw = @m.xdut.xan.xamp.xm1.mn[delvto]} {echo @ draw = xan.xamp.xm1.mn $&draw} {echo @ done = 1} .endc}}

test startup-deck-other-include {a system deck that includes another file is an error} -body {
    system_mismatch::startup_deck /h.spice /n.spice ".include other.spice\n$system" $dut $top $logic {}
} -returnCodes error -result {the system deck includes other.spice, system_dut.spice, expected system_dut.spice alone}

test search-deck-codes {one operating point a code, each after its five trim levels} -body {
    lassign [system_mismatch::held_logic $logic] held outputs
    set deck [system_mismatch::search_deck /h.spice /n.spice $dut $top $held $outputs 1.8 {xan.xamp.xm1.mn}]
    set lines [split $deck \n]
    set ops [lsearch -all $lines op]
    set before [lrange $lines [lindex $ops 21]-5 [lindex $ops 21]-1]
    set draw [lsearch $lines {let draw = *}]
    list [llength $ops] [lmap line $before {lindex $line end}] [regexp -all -line {^let draw = } $deck] \
        [expr {$draw > [lindex $ops 0] && $draw < [lindex $ops 1]}]
} -result {32 {1.8 0 1.8 0 1.8} 1 1}

test search-deck-phase {the logic held in the follower phase, with no strobe} -body {
    lassign [system_mismatch::held_logic $logic] held outputs
    set deck [system_mismatch::search_deck /h.spice /n.spice $dut $top $held $outputs 1.62 {}]
    regexp -all -inline -line {^alter @v.xdut.xlogic.vheld_(?:cal|az|uvlo_en|comp_clk|ready)\[dc\] = .*$} $deck
} -result {{alter @v.xdut.xlogic.vheld_cal[dc] = 1.62} {alter @v.xdut.xlogic.vheld_az[dc] = 1.62} {alter @v.xdut.xlogic.vheld_uvlo_en[dc] = 1.62} {alter @v.xdut.xlogic.vheld_comp_clk[dc] = 0} {alter @v.xdut.xlogic.vheld_ready[dc] = 0}}

test search-deck-unknown-output {a logic output with no level in the follower phase is an error} -body {
    system_mismatch::search_deck /h.spice /n.spice $dut $top {} {trim4 cal strobe} 1.8 {}
} -returnCodes error -result {the logic output strobe has no level in the follower phase}

# The DC search on the stand-in: the follower at -0.9 mV + 1.3 mV x (code - 21)

set scratch [file join $root build system_mismatch_work tests]
file mkdir $scratch
set header [file join $scratch header.spice]
set channel [open $header w]
puts $channel ".param vdd=3.3 vlogic=1.8"
close $channel

proc standin_search {} {
    if {[info exists ::standin_values]} {
        return $::standin_values
    }
    lassign [system_mismatch::held_logic $::logic] held outputs
    set devices [system_mismatch::draw_devices [file_text $::standin] $::top]
    lassign [measure::simulate $::scratch search \
        [system_mismatch::search_deck $::header $::standin $::dut $::top $held $outputs 1.8 $devices]] text notes
    set ::standin_values [system_mismatch::checked_values search $text $notes]
}

test standin-search {codes, values and draw of the stand-in} -body {
    set values [standin_search]
    system_mismatch::check_points $values 1.8
    set offsets [system_mismatch::follower_by_code $values]
    list [system_mismatch::sar_code $offsets] [system_mismatch::nearest_code $offsets] \
        [lindex $offsets 0] [lindex $offsets 21] [lindex $offsets 22] [lindex $offsets 31] \
        [system_mismatch::draw $values]
} -result {21 22 -0.0282 -0.0009 0.0004 0.0121 {xan.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5 0.0123 xan.xcmp.xm1.msky130_fd_pr__nfet_g5v0d10v5 -0.0045 xan.xcmp.xm2.msky130_fd_pr__pfet_g5v0d10v5 0.0067 xan.xcmpu.xm1.msky130_fd_pr__nfet_g5v0d10v5 -0.0045 xan.xcmpu.xm2.msky130_fd_pr__pfet_g5v0d10v5 0.0067}}

# DC search code from made-up values

test sar-code {a rising line through the null between codes 13 and 14} -body {
    system_mismatch::sar_code [volts [line -27.19 2.0]]
} -result 13

test sar-code-swapped-sign {the same line falling gives the other end} -body {
    system_mismatch::sar_code [volts [line 27.19 -2.0]]
} -result 31

test sar-code-all-positive {a follower above the reference at every code ends at code 0} -body {
    system_mismatch::sar_code [volts [line 0.5 1.0]]
} -result 0

test sar-code-all-negative {a follower below the reference at every code ends at code 31} -body {
    system_mismatch::sar_code [volts [line -31.5 1.0]]
} -result 31

test sar-code-low-end {the null between codes 0 and 1} -body {
    system_mismatch::sar_code [volts [line -0.2 1.0]]
} -result 0

test sar-code-high-end {the null between codes 30 and 31} -body {
    system_mismatch::sar_code [volts [line -30.2 1.0]]
} -result 30

test sar-code-one-up {the null moved by one code moves the code by one} -body {
    list [system_mismatch::sar_code [volts [line -20.5 1.0]]] [system_mismatch::sar_code [volts [line -21.5 1.0]]]
} -result {20 21}

test sar-code-zero {a trial exactly on the reference keeps its bit} -body {
    system_mismatch::sar_code [volts [line -24 1.0]]
} -result 24

test sar-code-path {a non-monotonic DAC gives the code of the trials, not of the null} -body {
    # The search tries 16 (+), 8 and 12 (-), 14 (+) and 13 (-), and ends at 13, though code 15 lies nearest the null.
    set values [line -15.5 1.0]
    lset values 14 1.0
    list [system_mismatch::sar_code [volts $values]] [system_mismatch::nearest_code [volts $values]]
} -result {13 15}

test sar-code-count {31 values are an error} -body {
    system_mismatch::sar_code [lrange [volts [line -16 1.0]] 1 end]
} -returnCodes error -result {31 follower values, expected 32}

test nearest-code {the code nearest the null, of either sign} -body {
    list [system_mismatch::nearest_code [volts [line -13.3 1.0]]] [system_mismatch::nearest_code [volts [line -13.7 1.0]]]
} -result {13 14}

test nearest-code-tie {on a tie the lower code} -body {
    system_mismatch::nearest_code [volts [line -13.5 1.0]]
} -result 13

# Reading the search

test follower-by-code {values in code order, whatever the order printed} -body {
    set text [search_log [line -16 1.0]]
    set lines [split [string trim $text] \n]
    system_mismatch::follower_by_code [trim::results [join [lreverse $lines] \n]]
} -result [volts [line -16 1.0]]

test follower-missing {a missing code is an error} -body {
    system_mismatch::follower_by_code [trim::results [string map {"@ follower = 7 -0.009\n" {}} [search_log [line -16 1.0]]]]
} -returnCodes error -result {no follower value for code 7}

test follower-twice {a code printed twice is an error} -body {
    system_mismatch::follower_by_code [trim::results "[search_log [line -16 1.0]]@ follower = 3 0.001\n"]
} -returnCodes error -result {follower printed twice for code 3}

test follower-outside {a code beyond the DAC is an error} -body {
    system_mismatch::follower_by_code [trim::results "[search_log [line -16 1.0]]@ follower = 32 0.001\n"]
} -returnCodes error -result {follower printed for code 32, outside 0 to 31}

test follower-garbled {a value that is not a number is an error} -body {
    system_mismatch::follower_by_code [trim::results [string map {"= 7 -0.009" "= 7 nan"} [search_log [line -16 1.0]]]]
} -returnCodes error -result {follower is not a number: "7 nan"}

test check-points-cal {cal low at a point is an error} -body {
    system_mismatch::check_points [trim::results "@ levels = 5 3.3 3.3 3.3\n@ levels = 6 0.2 3.3 3.3\n@ bits = 5 0 0 1.8 0 1.8\n"] 1.8
} -returnCodes error -result {cal is at 0.2 V with VIN at 3.3 V at code 6, expected high}

test check-points-bit {a trim bit that does not follow the code is an error} -body {
    system_mismatch::check_points [trim::results "@ levels = 5 3.3 3.3 3.3\n@ bits = 5 0 0 1.8 1.8 1.8\n"] 1.8
} -returnCodes error -result {trim1 is at 1.8 V at code 5}

test check-points-ok {every level and bit as the code asks} -body {
    system_mismatch::check_points [trim::results "@ levels = 5 3.3 3.2 3.3\n@ bits = 5 0 0 1.8 0 1.8\n@ bits = 16 1.8 0 0 0 0\n"] 1.8
} -result {}

# The draw

test same-draw {both sessions drew the same shifts} -body {
    system_mismatch::same_draw {a.m1 0.001 a.m2 -0.002} {a.m2 -0.002 a.m1 0.001}
} -result 2

test same-draw-differs {one shift that differs is an error} -body {
    system_mismatch::same_draw {a.m1 0.001 a.m2 -0.002} {a.m1 0.001 a.m2 0.002}
} -returnCodes error -result {a.m2 has a threshold shift of -0.002 V in the start-up and 0.002 V in the search: the draws differ}

test same-draw-devices {different devices are an error} -body {
    system_mismatch::same_draw {a.m1 0.001} {a.m3 0.001}
} -returnCodes error -result {the two sessions printed the draw of different devices}

test same-draw-empty {no draw at all is an error} -body {
    system_mismatch::same_draw {} {}
} -returnCodes error -result {the start-up printed no draw}

test draw-twice {a device printed twice is an error} -body {
    system_mismatch::draw [trim::results "@ draw = a.m1 0.001\n@ draw = a.m1 0.002\n"]
} -returnCodes error -result {draw printed twice for a.m1}

test draw-garbled {a shift that is not a number is an error} -body {
    system_mismatch::draw [trim::results "@ draw = a.m1 x\n"]
} -returnCodes error -result {draw is garbled: "a.m1 x"}

# Reading the start-up, on built waveforms: VIN crosses 2.3 V at 5 us, five strobes, ready
# at 19.6 us and the code final at 19.05 us

proc pwl_at {points t} {
    set previous {}
    foreach {tp vp} $points {
        if {$t <= $tp} {
            if {$previous eq {}} {
                return $vp
            }
            lassign $previous ta va
            return [expr {$va + ($vp - $va) * ($t - $ta) / ($tp - $ta)}]
        }
        set previous [list $tp $vp]
    }
    return [lindex $points end]
}

proc steps {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {t value} $changes {
        lappend points [expr {$t - 1e-9}] $level [expr {$t + 1e-9}] $value
        set level $value
    }
    return $points
}

proc pulses {rises width high} {
    set changes {}
    foreach t $rises {
        lappend changes $t $high [expr {$t + $width}] 0
    }
    return [steps 0 $changes]
}

proc run_waves {codes} {
    set signals [dict create \
        vsrc {0 0 10e-6 4.6} \
        vout {0 0 19.6e-6 0 22e-6 1.8 27e-6 1.8} \
        ready [steps 0 {19.6e-6 1.8}] \
        comp_clk [pulses {7e-6 8e-6 11e-6 13e-6 15e-6 17e-6 19e-6} 0.5e-6 1.8] \
        vddl {0 0 1e-6 1.8}]
    for {set k 4} {$k >= 0} {incr k -1} {
        set changes {}
        foreach {t code} $codes {
            lappend changes $t [expr {($code >> $k) & 1 ? 1.8 : 0}]
        }
        dict set signals trim$k [steps [expr {(16 >> $k) & 1 ? 1.8 : 0}] $changes]
    }
    set grid {}
    dict for {name points} $signals {
        foreach {t v} $points {
            if {$t <= 27e-6} {
                lappend grid $t
            }
        }
    }
    set grid [lsort -real -unique [concat $grid 27e-6]]
    set waves {}
    dict for {name points} $signals {
        dict set waves $name [lmap t $grid {pwl_at $points $t}]
    }
    return [list $grid $waves]
}

set history {11.05e-6 16 13.05e-6 8 13.5e-6 12 15.05e-6 8 15.5e-6 10 17.5e-6 11 19.05e-6 10}

test logic-code {the code at the end, MSB first, with the system figures} -body {
    lassign [run_waves $history] times waves
    lassign [system_mismatch::logic_code $times $waves] code figures
    list $code [dict get $figures trim_final_us]
} -result {10 14.600}

test logic-code-bit-order {code 11 reads as 11, not as its bit reversal 26} -body {
    lassign [run_waves [lreplace $history end end 11]] times waves
    lindex [system_mismatch::logic_code $times $waves] 0
} -result 11

test logic-code-moved {a code that changes after ready is an error} -body {
    lassign [run_waves [concat $history {24e-6 14}]] times waves
    system_mismatch::logic_code $times $waves
} -returnCodes error -result {the trim code moved from 10 to 14 after ready}

test logic-code-no-ready {a start-up whose ready never rises is an error} -body {
    lassign [run_waves $history] times waves
    dict set waves ready [lrepeat [llength $times] 0]
    system_mismatch::logic_code $times $waves
} -returnCodes error -match glob -result {ready never rises after VIN reaches 2.3 V*}

# az high from 1 to 1.5 us and from 3 to 3.5 us; cal_out ends the pulses 4.3 and 2 mV above
# the reference and jumps as az falls
set pulse_times {0 0.99e-6 1e-6 1.4e-6 1.49e-6 1.5e-6 2.99e-6 3e-6 3.4e-6 3.49e-6 3.5e-6 4e-6}
set pulse_az {0 0 1.8 1.8 1.8 0 0 1.8 1.8 1.8 0 0}
set pulse_cal {1.3 1.3 1.25 1.2043 1.2043 1.0 1.0 1.3 1.202 1.202 1.1 1.1}
set pulse_reference [lrepeat 12 1.2]

test startup-follower {the follower 10 ns before az falls, in the first pulse after the start} -body {
    lmap from {0 2e-6} {
        format %.6f [system_mismatch::startup_follower $pulse_times $pulse_az $pulse_cal $pulse_reference 1.8 $from]
    }
} -result {0.004300 0.002000}

test startup-follower-none {no follower phase after the start is an error} -body {
    system_mismatch::startup_follower $pulse_times $pulse_az $pulse_cal $pulse_reference 1.8 3.6e-6
} -returnCodes error -match glob -result {signal never crosses 0.9 (rise)*}

# Logs and figures

test checked-values-transient-op {a transient op voids the session} -body {
    system_mismatch::checked_values search "@ follower = 0 0.001\nNote: Transient op started\n@ done = 1\n" {}
} -returnCodes error -result {search: an operating point fell back to the transient op}

test checked-values-error {an error line voids the session} -body {
    system_mismatch::checked_values search "@ done = 1\n" "Error: no such vector v(xdut.xan.cal_out)\n"
} -returnCodes error -result {ngspice: Error: no such vector v(xdut.xan.cal_out)}

test checked-values-gmin {gmin stepping that completes is a true operating point} -body {
    dict get [system_mismatch::checked_values search "@ done = 1\n" "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"] done
} -result 1

test checked-values-unfinished {a session without the last echo is an error} -body {
    system_mismatch::checked_values startup "@ draw = a.m1 0.001\n" {}
} -returnCodes error -result {ngspice printed no done}

test figures {distance between the logic's code and the stand-in's DC code} -body {
    set search [standin_search]
    set startup [dict create draw [dict get $search draw] done 1]
    set follower [list {0 18e-6 18.1e-6 18.6e-6 18.7e-6 19e-6} {0 0 1.8 1.8 0 0} {1.2 1.2 1.2043 1.2043 1.2043 1.2} [lrepeat 6 1.2]]
    lassign [system_mismatch::figures $startup $search [run_waves $history] $follower 1.8] result offsets
    set result
} -result {code_logic 10 code_dc 21 code_distance 11 code_nearest 22 follower_16_mv -7.400 follower_16_startup_mv 4.300 draw_devices 5 trim_final_us 14.600 vout_error_mv 0.000}

test figures-other-draw {a search in another draw gives no figure} -body {
    set search [standin_search]
    set rows [lmap row [dict get $search draw] {string map {"xm1.msky130_fd_pr__nfet_g5v0d10v5 -0.0045" "xm1.msky130_fd_pr__nfet_g5v0d10v5 -0.0046"} $row}]
    set startup [dict create draw $rows done 1]
    system_mismatch::figures $startup $search [run_waves $history] {{0 1e-6} {0 0} {0 0} {0 0}} 1.8
} -returnCodes error -match glob -result {xan.xcmp.xm1.* has a threshold shift of -0.0046 V in the start-up and -0.0045 V in the search: the draws differ}

test printed {the values a code, then the figures} -body {
    set lines [system_mismatch::printed [list {code_logic 20 code_dc 21 code_distance 1} [volts [line -28.2 1.3]]]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 21] [lindex $lines 31] [lrange $lines end-2 end]
} -result {35 {follower at code  0: -28.200 mV} {follower at code 21: -0.900 mV} {follower at code 31: +12.100 mV} {{code_logic = 20} {code_dc = 21} {code_distance = 1}}}

# The script itself

test script-no-folder {no SIGNOFF_DIR exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh $script 2>@1} output]
    array set ::env $saved
    list $status $output
} -match glob -result {1 {system_mismatch: SIGNOFF_DIR is not set*}}

cleanupTests
