# Settling of the trimmed load step against the 0.5 mA level before it, read from loadstep.dat
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval loadstep_trimmed {
    # edges of the deck: 0.5 to 20 mA from 5 us, 20 to 0.5 mA from 12 us
    variable rise 5e-6
    variable fall 12e-6
    variable band 0.010
}

# Figures of one run: times, VOUT and the DAC's gate line on the same scale
proc loadstep_trimmed::figures {times vout gline} {
    variable rise
    variable fall
    variable band
    set end [lindex $times end]
    set level [measure::average $times $vout [expr {$rise - 1e-6}] $rise]

    # A VOUT that never comes back within the band gives the time to the end of the run, a
    # lower bound that fails the row, and settled = 0.
    set settled 1
    if {[catch {measure::settle_time $times $vout $fall $level $band} settle]} {
        if {![string match "signal does not settle*" $settle]} {
            error $settle
        }
        set settled 0
        set settle [expr {$end - $fall}]
    }

    lassign [measure::window $times $vout [expr {$fall + 2e-6}] $end] tail_times tail_vout
    lassign [measure::window $times $gline [expr {$fall + 2e-6}] $end] - tail_gline
    set wander [expr {[tcl::mathfunc::max {*}$tail_vout] - [tcl::mathfunc::min {*}$tail_vout]}]
    set swing [expr {[tcl::mathfunc::max {*}$tail_gline] - [tcl::mathfunc::min {*}$tail_gline]}]
    return [list \
        settle_fall_us [format %.4f [expr {1e6 * $settle}]] \
        settled $settled \
        wander_mv [format %.3f [expr {1000 * $wander}]] \
        gline_swing_mv [format %.3f [expr {1000 * $swing}]]]
}

proc loadstep_trimmed::main {} {
    set data [measure::read_wrdata [file join [measure::setting SIGNOFF_DIR] loadstep.dat] 2]
    lassign [dict get $data values] vout gline
    foreach {name value} [figures [dict get $data time] $vout $gline] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch loadstep_trimmed::main message]} {
        puts stderr "loadstep_trimmed_post: $message"
        exit 1
    }
}
