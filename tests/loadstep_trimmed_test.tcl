# Tests of the trimmed load step's post-processing on written waveforms
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Value at t of a piecewise-linear list of time/value points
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

# Writes VOUT and the gate line as two wrdata vectors (time/value pairs) every 10 ns to 60 us
proc run_post {vout gline {name post}} {
    set folder [file join [tcltest::temporaryDirectory] $name[incr ::runs]]
    file mkdir $folder
    set channel [open [file join $folder loadstep.dat] w]
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 10e-9}]
        puts $channel [format "%.9e %.9e %.9e %.9e" $t [pwl_at $vout $t] $t [pwl_at $gline $t]]
    }
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::root benches loadstep_trimmed_post.tcl]]
    set figures {}
    foreach {- figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    return $figures
}
set runs 0
set flat_gline {0 0.705 60e-6 0.705}

# Overshoot at 12 us that enters 1.8 V + 10 mV at 12.1 + 1.4 * 0.14 / 0.145 us. From 14 us VOUT
# falls from 1.8 + 5 mV * 6 / 6.5 to 1.8 V, so it wanders by 4.615 mV.
set overshoot {0 1.8 12e-6 1.8 12.1e-6 1.95 13.5e-6 1.805 20e-6 1.8 60e-6 1.8}

test trimmed-known {settling after the falling edge and the wander after it} -body {
    set figures [run_post $overshoot $flat_gline]
    list [dict get $figures settle_fall_us] [dict get $figures settled] [dict get $figures wander_mv] \
        [dict get $figures gline_swing_mv]
} -result {1.4517 1 4.615 0.000}

test trimmed-dip {a dip below the level enters the lower edge of the band} -body {
    # enters 1.79 V at 12.1 + 1.4 * 0.09 / 0.095 us
    dict get [run_post {0 1.8 12e-6 1.8 12.1e-6 1.7 13.5e-6 1.795 20e-6 1.8 60e-6 1.8} $flat_gline] settle_fall_us
} -result 1.4263

test trimmed-level-before {the level is the one before the step, not the one at the end} -body {
    # VOUT settles 20 mV above its level before the step, so it never enters the band
    set figures [run_post {0 1.8 12e-6 1.8 12.1e-6 1.95 13.5e-6 1.82 60e-6 1.82} $flat_gline]
    list [dict get $figures settled] [dict get $figures settle_fall_us]
} -result {0 48.0000}

test trimmed-cycle {a cycle that lasts to the end gives the whole window and its swing} -body {
    set cycle {0 1.8 12e-6 1.8 14e-6 1.785 29e-6 1.8 44e-6 1.785 60e-6 1.785}
    set gline {0 0.705 14e-6 0.46 29e-6 0.80 44e-6 0.46 60e-6 0.46}
    set figures [run_post $cycle $gline]
    list [dict get $figures settled] [dict get $figures settle_fall_us] [dict get $figures wander_mv] \
        [dict get $figures gline_swing_mv]
} -result {0 48.0000 15.000 340.000}

test trimmed-missing {no data file is an error} -body {
    set folder [file join [tcltest::temporaryDirectory] empty]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $::root benches loadstep_trimmed_post.tcl]
} -returnCodes error -match glob -result {*loadstep.dat*}

test trimmed-garbled {a non-numeric field is an error} -body {
    set folder [file join [tcltest::temporaryDirectory] garbled]
    file mkdir $folder
    set channel [open [file join $folder loadstep.dat] w]
    puts $channel "0 1.8 0 0.7\n1e-6 abc 1e-6 0.7\n2e-6 1.8 2e-6 0.7"
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $::root benches loadstep_trimmed_post.tcl]
} -returnCodes error -match glob -result {*}

file delete -force {*}[glob -nocomplain -directory [tcltest::temporaryDirectory] post* empty garbled]
cleanupTests
