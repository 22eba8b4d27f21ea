# Measurements on sampled ngspice waveforms
package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata value_at crossing settle_time undershoot overshoot \
        average code_from_bits codes_at_edges worst

    # Plain decimal or exponent notation only, so nan, inf and hex are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Input checks

proc measure::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc measure::check_number {what text} {
    if {![is_number $text]} {
        error "$what is not a number: \"$text\""
    }
}

proc measure::check_wave {times values} {
    set count [llength $times]
    if {$count < 2} {
        error "waveform has $count points, at least 2 needed"
    }
    if {[llength $values] != $count} {
        error "waveform has $count times but [llength $values] values"
    }
    set previous {}
    foreach t $times v $values {
        check_number time $t
        check_number value $v
        if {$previous ne {} && $t < $previous} {
            error "time goes backwards at $t (after $previous)"
        }
        set previous $t
    }
}

proc measure::check_window {times from to} {
    check_number "window start" $from
    check_number "window end" $to
    if {$from >= $to} {
        error "empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
}

proc measure::interpolate {ta va tb vb t} {
    if {$tb == $ta} {
        return $vb
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Index of the last sample at or before t (t inside the waveform)
proc measure::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $t} {
        return $high
    }
    return $low
}

# Samples inside [from, to], with interpolated points at both ends
proc measure::window {times values from to} {
    set first [index_before $times $from]
    set last [index_before $times $to]
    set wt [list $from]
    set wv [list [value_at_index $times $values $first $from]]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        if {$t > $from && $t < $to} {
            lappend wt $t
            lappend wv [lindex $values $i]
        }
    }
    lappend wt $to
    lappend wv [value_at_index $times $values $last $to]
    return [list $wt $wv]
}

proc measure::value_at_index {times values i t} {
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    return [interpolate [lindex $times $i] [lindex $values $i] \
        [lindex $times $i+1] [lindex $values $i+1] $t]
}

# Reading wrdata files

# Whole text of a file that must exist
proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a file written by ngspice's wrdata with count vectors of one sweep:
# x/y pairs per vector (the plain header-less layout), or, when the
# wr_vecnames header is there, pairs or one scale column ahead of the
# vectors (wr_singlescale). Lines starting with # are skipped.
# Returns a dict with keys time, values (a list per vector) and names.
proc measure::read_wrdata {path count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "vector count must be a positive integer, not \"$count\""
    }
    if {![file exists $path]} {
        error "wrdata file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set width {}
    set times {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # The vecnames header is the first row and holds no number at all
        if {$width eq {} && $names eq {} && ![is_number [lindex $fields 0]]} {
            foreach field $fields {
                if {[is_number $field]} {
                    error "$path line $number: header mixes names and numbers"
                }
            }
            set names $fields
            set width [header_layout $path $names $count]
            continue
        }
        if {$width eq {}} {
            set width [expr {2 * $count}]
        }

        set found [llength $fields]
        if {$found != $width} {
            error "$path line $number: $found columns, expected $width for $count vectors"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: non-numeric field \"$field\""
            }
        }

        set t [lindex $fields 0]
        if {$width == 2 * $count} {
            for {set k 0} {$k < $count} {incr k} {
                if {[lindex $fields [expr {2 * $k}]] != $t} {
                    error "$path line $number: scale of vector [expr {$k + 1}] differs from the first"
                }
                lset columns $k end+1 [lindex $fields [expr {2 * $k + 1}]]
            }
        } else {
            for {set k 0} {$k < $count} {incr k} {
                lset columns $k end+1 [lindex $fields $k+1]
            }
        }
        if {[llength $times] && $t < [lindex $times end]} {
            error "$path line $number: time goes backwards"
        }
        lappend times $t
    }

    if {[llength $times] == 0} {
        error "wrdata file $path holds no data"
    }
    if {$names ne {} && $width == 2 * $count} {
        set names [lmap {scale name} $names {set name}]
    } elseif {$names ne {}} {
        set names [lrange $names 1 end]
    }
    return [dict create time $times values $columns names $names]
}

# Column count that a vecnames header implies: pairs repeat the scale name
# ahead of every vector, a single scale names it once
proc measure::header_layout {path names count} {
    set scale [lindex $names 0]
    set repeats [llength [lsearch -all -exact $names $scale]]
    if {[llength $names] == 2 * $count && $repeats == $count} {
        foreach {x y} $names {
            if {$x ne $scale} {
                error "$path: header is neither pairs nor a single scale: $names"
            }
        }
        return [expr {2 * $count}]
    }
    if {[llength $names] == $count + 1 && $repeats == 1} {
        return [expr {$count + 1}]
    }
    error "$path: header names [llength $names] columns ($names), which fit neither pairs nor a single scale for $count vectors"
}

# Single-point and crossing measures

proc measure::value_at {times values t} {
    check_wave $times $values
    check_number time $t
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    return [value_at_index $times $values [index_before $times $t] $t]
}

# First time after from at which the signal crosses level; direction is
# rise, fall or either. A rise needs a sample below the level, so a signal
# that starts exactly on the level has not crossed it.
proc measure::crossing {times values level direction {from {}}} {
    check_wave $times $values
    check_number level $level
    if {$direction ni {rise fall either}} {
        error "direction must be rise, fall or either, not \"$direction\""
    }
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    check_number "start time" $from
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        error "start time $from outside the waveform ([lindex $times 0] to [lindex $times end])"
    }

    set i [index_before $times $from]
    set ta $from
    set va [value_at_index $times $values $i $from]
    set last [expr {[llength $times] - 1}]
    for {incr i} {$i <= $last} {incr i} {
        set tb [lindex $times $i]
        set vb [lindex $values $i]
        set rise [expr {$va < $level && $vb >= $level}]
        set fall [expr {$va > $level && $vb <= $level}]
        if {($rise && $direction ne "fall") || ($fall && $direction ne "rise")} {
            if {$tb == $ta} {
                return $tb
            }
            return [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
        }
        set ta $tb
        set va $vb
    }
    error "signal never crosses $level ($direction) after $from"
}

# Time from from until the signal enters final +- band for good
proc measure::settle_time {times values from final band} {
    check_wave $times $values
    check_number final $final
    check_number band $band
    if {$band <= 0} {
        error "settling band must be positive, not $band"
    }
    check_window $times $from [lindex $times end]
    lassign [window $times $values $from [lindex $times end]] wt wv

    set outside -1
    set index 0
    foreach v $wv {
        if {abs($v - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $wv] - 1} {
        error "signal does not settle within $band of $final by the end ([lindex $wt end])"
    }

    set ta [lindex $wt $outside]
    set va [lindex $wv $outside]
    set tb [lindex $wt $outside+1]
    set vb [lindex $wv $outside+1]
    set edge [expr {$va > $final ? $final + $band : $final - $band}]
    set enter [expr {$tb == $ta ? $tb : $ta + ($edge - $va) * ($tb - $ta) / ($vb - $va)}]
    return [expr {$enter - $from}]
}

# Window measures

# Depth of the lowest point below reference; negative when the signal stays above
proc measure::undershoot {times values reference from to} {
    check_wave $times $values
    check_number reference $reference
    check_window $times $from $to
    lassign [window $times $values $from $to] wt wv
    return [expr {$reference - [tcl::mathfunc::min {*}$wv]}]
}

proc measure::overshoot {times values reference from to} {
    check_wave $times $values
    check_number reference $reference
    check_window $times $from $to
    lassign [window $times $values $from $to] wt wv
    return [expr {[tcl::mathfunc::max {*}$wv] - $reference}]
}

# Trapezoidal mean over [from, to]
proc measure::average {times values from to} {
    check_wave $times $values
    check_window $times $from $to
    lassign [window $times $values $from $to] wt wv
    set area 0.0
    set ta [lindex $wt 0]
    set va [lindex $wv 0]
    foreach tb [lrange $wt 1 end] vb [lrange $wv 1 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    return [expr {$area / ($to - $from)}]
}

# Logic codes

proc measure::check_bits {times bits vlogic} {
    if {[llength $bits] == 0} {
        error "no bit waveforms given"
    }
    foreach bit $bits {
        check_wave $times $bit
    }
    check_number "logic level" $vlogic
    if {$vlogic <= 0} {
        error "logic level must be positive, not $vlogic"
    }
}

proc measure::sample_code {times bits at vlogic} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "code sample time $at outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set i [index_before $times $at]
    set code 0
    foreach bit $bits {
        set v [value_at_index $times $bit $i $at]
        set code [expr {2 * $code + ($v > $vlogic / 2.0)}]
    }
    return $code
}

# Code of the bit waveforms (MSB first) at time at, each bit high above vlogic/2
proc measure::code_from_bits {times bits at vlogic} {
    check_bits $times $bits $vlogic
    check_number time $at
    return [sample_code $times $bits $at $vlogic]
}

# For each rising edge of clock through vlogic/2 between from and to, the
# code delay after it (a negative delay samples before the edge).
# Returns {edge code} pairs.
proc measure::codes_at_edges {times clock bits vlogic delay {from {}} {to {}}} {
    check_wave $times $clock
    check_bits $times $bits $vlogic
    check_number delay $delay
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    if {$to eq {}} {
        set to [lindex $times end]
    }
    check_number "window start" $from
    check_number "window end" $to
    set threshold [expr {$vlogic / 2.0}]
    set result {}
    set ta [lindex $times 0]
    set va [lindex $clock 0]
    foreach tb [lrange $times 1 end] vb [lrange $clock 1 end] {
        if {$va < $threshold && $vb >= $threshold} {
            set edge [expr {$tb == $ta ? $tb : $ta + ($threshold - $va) * ($tb - $ta) / ($vb - $va)}]
            if {$edge >= $from && $edge <= $to} {
                lappend result [list $edge [sample_code $times $bits [expr {$edge + $delay}] $vlogic]]
            }
        }
        set ta $tb
        set va $vb
    }
    if {$result eq {}} {
        error "clock has no rising edge through $threshold between $from and $to"
    }
    return $result
}

# Value of largest magnitude and its index; the first one on a tie
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to choose the worst from"
    }
    set best {}
    set index 0
    foreach v $values {
        check_number value $v
        if {$best eq {} || abs($v) > abs($best)} {
            set best $v
            set where $index
        }
        incr index
    }
    return [list $best $where]
}

# Setting from the environment that signoff gives a command bench
proc measure::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

# Runs one ngspice deck in folder; returns its stdout and its stderr
proc measure::simulate {folder name deck} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    # stderr goes to a file of its own: in one file its notes split echoed lines
    set status [catch {exec ngspice -b $path > $log 2> $messages} message]
    set text {}
    foreach file [list $log $messages] {
        set channel [open $file r]
        lappend text [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    return $text
}
