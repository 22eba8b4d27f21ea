# Flow bench: runs the stock OpenROAD flow on sar_control and reads its route, DRC and timing reports
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval flow {
    variable corners {slow fast}
    variable checks {setup max hold min}
    variable stage {sky130hd sar_control base}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::count {what text} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what is not a count: \"$text\""
    }
    return [scan $text %d]
}

# Detailed router

# The last count in the log must come before the router's closing line, and the marker file
# must hold as many markers. An empty marker file is a clean route only when the log says 0.
proc flow::route_violations {log markers} {
    set counts [regexp -all -inline -indices -line {Number of violations = ([^.\s]+)\.} $log]
    if {![llength $counts]} {
        error "route log has no violation count"
    }
    lassign [lrange $counts end-1 end] line value
    set last [count "route violation count" [string range $log {*}$value]]
    set done [regexp -all -inline -indices -line {DRT-0198\]\s+Complete detail routing} $log]
    if {![llength $done] || [lindex $done end 0] < [lindex $line 1]} {
        error "route log ends before detail routing completed"
    }

    set listed [regexp -all -line {^\s*violation type:} $markers]
    if {$listed != $last} {
        error "route log counts $last violations, its marker file lists $listed"
    }
    return $last
}

# KLayout DRC report database

proc flow::gds_violations {database} {
    if {![regexp {<report-database>} $database] || ![regexp {</report-database>\s*$} $database]} {
        error "DRC report is not a complete KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $database -> items] && ![regexp {<items/>} $database]} {
        error "DRC report has no items section"
    }
    if {![info exists items]} {
        return 0
    }
    return [regexp -all {<item>} $items]
}

# Timing per corner

# Sections "==== CORNER CHECK" hold report_checks paths; the worst is the smallest slack of the
# section. Every path must carry the section's corner and path type.
proc flow::sections {text} {
    set result {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+) (\S+)\s*$} $line -> corner check]} {
            set name "$corner $check"
            if {[dict exists $result $name]} {
                error "section $name appears twice"
            }
            dict set result $name {}
        } elseif {$name ne {}} {
            dict append result $name $line\n
        }
    }
    return $result
}

proc flow::worst_slack {name section type} {
    lassign $name corner check
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((\w+)\)\s*$} $section]
    if {![llength $slacks]} {
        error "section $name holds no path"
    }
    set corner_lines [regexp -all -inline -line {^Corner: (\S+)\s*$} $section]
    set type_lines [regexp -all -inline -line {^Path Type: (\S+)\s*$} $section]
    set paths [expr {[llength $slacks] / 3}]
    if {[llength $corner_lines] / 2 != $paths || [llength $type_lines] / 2 != $paths} {
        error "section $name has $paths slacks but not one corner and path type for each"
    }
    foreach {-> found} $corner_lines {
        if {$found ne $corner} {
            error "section $name holds a path of corner $found"
        }
    }
    foreach {-> found} $type_lines {
        if {$found ne $type} {
            error "section $name holds a path of type $found"
        }
    }

    set worst {}
    foreach {-> value status} $slacks {
        measure::check_number "slack in section $name" $value
        if {$status ni {MET VIOLATED} || ($status eq "MET") != ($value >= 0)} {
            error "slack $value in section $name is marked $status"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Endpoint of the worst path in a section, and the time a latch there borrows, for the log
proc flow::worst_path {section} {
    set worst {}
    set result {}
    foreach block [lrange [split [string map {Startpoint: \x01} $section] \x01] 1 end] {
        if {![regexp -line {^\s*(\S+)\s+slack \(} $block -> value]} {
            continue
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
            set endpoint {}
            set borrow {}
            regexp -line {^\s*Endpoint: (\S+)} $block -> endpoint
            regexp -line {^actual time borrow\s+(\S+)} $block -> borrow
            set result [list $endpoint $borrow]
        }
    }
    return $result
}

proc flow::corner_slacks {text} {
    variable corners
    variable checks
    set sections [sections $text]
    set result {}
    foreach corner $corners {
        foreach {check type} $checks {
            set name [list $corner $check]
            if {![dict exists $sections "$corner $check"]} {
                error "timing report has no section $corner $check"
            }
            set section [dict get $sections "$corner $check"]
            dict set result $corner $check [worst_slack $name $section $type]
            dict set result $corner ${check}_path [worst_path $section]
        }
    }
    return $result
}

# Figures from a finished work folder
proc flow::figures {work} {
    variable corners
    variable stage
    set reports [file join $work reports {*}$stage]
    set logs [file join $work logs {*}$stage]

    set route [route_violations [read_text [file join $logs 5_2_route.log]] \
        [read_text [file join $reports 5_route_drc.rpt]]]
    set gds [gds_violations [read_text [file join $reports 6_drc.lyrdb]]]
    set slacks [corner_slacks [read_text [file join $reports 6_corners.rpt]]]

    set lines [list \
        "route_violations = $route" \
        "gds_drc_violations = $gds" \
        "drc_violations = [expr {$route + $gds}]"]
    foreach corner $corners {
        foreach check {setup hold} {
            set value [dict get $slacks $corner $check]
            lassign [dict get $slacks $corner ${check}_path] endpoint borrow
            set note "worst $check path at $corner ends at $endpoint"
            if {$borrow ne {}} {
                append note ", a latch borrowing $borrow ns"
            }
            lappend lines "${check}_slack_${corner}_ns = [format %.3f $value]" $note
        }
    }
    return $lines
}

proc flow::main {} {
    set work [file normalize build/flow]
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec sh flow/run.sh $work >& $log}]} {
        set tail [lrange [split [string trimright [read_text $log]] \n] end-19 end]
        error "the flow failed (log: $log)\n[join $tail \n]"
    }
    foreach line [figures $work] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
