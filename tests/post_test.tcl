# Tests of the load-step and follower post-processing on written waveforms
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Writes a one-vector wrdata file (time/value pairs) from a piecewise-linear list
proc write_wave {path points step} {
    set channel [open $path w]
    set end [lindex $points end-1]
    for {set i 0} {$i * $step <= $end + 1e-15} {incr i} {
        set t [expr {$i * $step}]
        set previous {}
        foreach {tp vp} $points {
            if {$t <= $tp} {
                if {$previous eq {}} {
                    set v $vp
                } else {
                    lassign $previous ta va
                    set v [expr {$va + ($vp - $va) * ($t - $ta) / ($tp - $ta)}]
                }
                break
            }
            set previous [list $tp $vp]
        }
        puts $channel [format "%.9e %.9e" $t $v]
    }
    close $channel
}

# Runs a post script in a fresh folder and returns its output as a dict
proc run_post {script file points} {
    set folder [file join [tcltest::temporaryDirectory] post[incr ::runs]]
    file mkdir $folder
    if {$points ne {}} {
        write_wave [file join $folder $file] $points 10e-9
    }
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::root benches $script]]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}
set runs 0

# Load step: dip at 5 us recovering by 5.8 us; overshoot at 12 us back by 13.5 us.
# By hand: the rise enters 1.795 - 10 mV at 5.1 + 0.7 * 0.185 / 0.195 us; the fall level is
# the mean of 19 to 20 us (1.800385 V) and the signal enters it + 10 mV at 12.1 + 1.4 * 0.139615 / 0.145 us.
set step_wave {0 1.8 5e-6 1.8 5.1e-6 1.6 5.8e-6 1.795 12e-6 1.795 12.1e-6 1.95 13.5e-6 1.805 20e-6 1.8}

test loadstep-rise {settling after the rising load edge} -body {
    dict get [run_post loadstep_post.tcl loadstep.dat $step_wave] settle_rise_us
} -result 0.7641

test loadstep-fall {settling after the falling load edge, a later and longer tail} -body {
    dict get [run_post loadstep_post.tcl loadstep.dat $step_wave] settle_fall_us
} -result 1.4480

test loadstep-swapped {swapping the two edges swaps the figures} -body {
    set swapped {0 1.8 5e-6 1.8 5.1e-6 1.95 6.5e-6 1.805 12e-6 1.805 12.1e-6 1.6 12.8e-6 1.795 20e-6 1.795}
    set figures [run_post loadstep_post.tcl loadstep.dat $swapped]
    list [dict get $figures settle_rise_us] [dict get $figures settle_fall_us]
} -result {1.4034 0.7641}

test loadstep-missing {no data file is an error} -body {
    run_post loadstep_post.tcl loadstep.dat {}
} -returnCodes error -match glob -result {*loadstep.dat*}

test loadstep-never-settles {a level still moving at the end of the plateau is an error} -body {
    run_post loadstep_post.tcl loadstep.dat {0 1.8 5e-6 1.8 5.1e-6 1.6 12e-6 1.9 20e-6 1.8}
} -returnCodes error -match glob -result {*settle*}

test loadstep-not-recovered {VOUT 30 mV below its level before the steps at the end is an error} -body {
    run_post loadstep_post.tcl loadstep.dat {0 1.8 5e-6 1.8 5.1e-6 1.6 5.8e-6 1.795 12e-6 1.795 12.1e-6 1.95 13.5e-6 1.77 20e-6 1.77}
} -returnCodes error -match glob -result {*-30.0 mV from its level before the steps*}

# Follower: az rises at 1 us, cal_out rises from a rail, overshoots to 1.21 V and comes back
# into 1.187 V + 1 mV at 1.2 + 0.1 * 0.022 / 0.0225 us
test follower-settle {follower settling into a 1 mV band} -body {
    dict get [run_post follower_post.tcl follower.dat {0 0.05 1e-6 0.05 1.2e-6 1.21 1.3e-6 1.1875 2.5e-6 1.187 3.5e-6 1.0}] follower_settle_us
} -result 0.2978

test follower-garbled {a non-numeric field is an error} -body {
    set folder [file join [tcltest::temporaryDirectory] garbled]
    file mkdir $folder
    set channel [open [file join $folder follower.dat] w]
    puts $channel "0 0.05\n1e-6 abc\n2e-6 1.2"
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $::root benches follower_post.tcl]
} -returnCodes error -match glob -result {*}

file delete -force {*}[glob -nocomplain -directory [tcltest::temporaryDirectory] post* garbled]
cleanupTests
