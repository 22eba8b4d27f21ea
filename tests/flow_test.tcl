# Tests of the flow bench's reading of the router's log and markers, the KLayout DRC report and the timing report
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches flow.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
set route_log [case_text flow_route.log]
set markers [case_text flow_route_drc.rpt]
set database [case_text flow_drc.lyrdb]
set timing [case_text flow_corners.rpt]

# Router

test route-known {two violations in the log's last count and in the marker file} -body {
    flow::route_violations $route_log $markers
} -result 2

test route-clean {a last count of 0 with an empty marker file is a clean route} -body {
    flow::route_violations [string map {{= 2.} {= 0.}} $route_log] {}
} -result 0

test route-first-count {the first iteration's count is not taken} -body {
    flow::route_violations [string map {{= 2.} {= 0.}} $route_log] $markers
} -returnCodes error -result {route log counts 0 violations, its marker file lists 2}

test route-no-markers {markers missing for a count in the log fail} -body {
    flow::route_violations $route_log {}
} -returnCodes error -result {route log counts 2 violations, its marker file lists 0}

test route-no-count {a log without any violation count fails} -body {
    flow::route_violations [regsub -all -line {^.*Number of violations.*$} $route_log {}] {}
} -returnCodes error -result {route log has no violation count}

test route-unfinished {a log cut before the router's closing line fails} -body {
    flow::route_violations [string range $route_log 0 [string first "Total wire" $route_log]] $markers
} -returnCodes error -result {route log ends before detail routing completed}

test route-garbled {a count that is no number fails} -body {
    flow::route_violations [string map {{= 2.} {= two.}} $route_log] $markers
} -returnCodes error -result {route violation count is not a count: "two"}

# KLayout DRC

test gds-known {two markers in the report database} -body {
    flow::gds_violations $database
} -result 2

test gds-clean {an empty items section is a clean layout} -body {
    flow::gds_violations [regsub {<items>.*</items>} $database "<items>\n </items>"]
} -result 0

test gds-truncated {a report database cut short fails} -body {
    flow::gds_violations [string range $database 0 [string first </items> $database]]
} -returnCodes error -result {DRC report is not a complete KLayout report database}

test gds-no-items {a report database without its items fails} -body {
    flow::gds_violations [regsub {<items>.*</items>} $database {}]
} -returnCodes error -result {DRC report has no items section}

# Timing

proc worst_of {text} {
    set slacks [flow::corner_slacks $text]
    set result {}
    foreach corner {slow fast} {
        foreach check {setup hold} {
            lappend result [dict get $slacks $corner $check]
        }
    }
    return $result
}

# The same report with the paths of every section in the opposite order
proc reversed {text} {
    set result {}
    dict for {name section} [flow::sections $text] {
        set blocks [lrange [split [string map {Startpoint: \x01} $section] \x01] 1 end]
        append result "==== $name\n"
        foreach block [lreverse $blocks] {
            append result "Startpoint:$block"
        }
    }
    return $result
}

test corners-known {worst of three paths in each section: middle, first, middle and last} -body {
    worst_of $timing
} -result {12.500 0.273 0.000 -0.042}

test corners-order {the paths in the opposite order give the same worst slacks} -body {
    set swapped [reversed $timing]
    list [expr {$swapped ne $timing}] [worst_of $swapped]
} -result {1 {12.500 0.273 0.000 -0.042}}

test corners-missing {a report without the fast hold section fails} -body {
    flow::corner_slacks [case_text flow_corners_missing.rpt]
} -returnCodes error -result {timing report has no section fast hold}

test corners-no-paths {a section whose report found no path fails} -body {
    set split [string first "==== fast hold" $timing]
    flow::corner_slacks "[string range $timing 0 [expr {$split - 1}]]==== fast hold\nNo paths found.\n"
} -returnCodes error -result {section fast hold holds no path}

test corners-garbled {a slack that is no number fails} -body {
    flow::corner_slacks [string map {{0.273   slack} {nan   slack}} $timing]
} -returnCodes error -result {slack in section slow hold is not a number: "nan"}

test corners-status {a positive slack marked violated fails} -body {
    flow::corner_slacks [string map {{12.500   slack (MET)} {12.500   slack (VIOLATED)}} $timing]
} -returnCodes error -result {slack 12.500 in section slow setup is marked VIOLATED}

test corners-wrong-corner {a fast path in a slow section fails} -body {
    set split [string first "==== slow hold" $timing]
    set tail [string range $timing $split end]
    regsub {Corner: slow} $tail {Corner: fast} tail
    flow::corner_slacks "[string range $timing 0 [expr {$split - 1}]]$tail"
} -returnCodes error -result {section slow hold holds a path of corner fast}

test corners-wrong-type {a hold path in a setup section fails} -body {
    regsub {Path Type: max} $timing {Path Type: min} text
    flow::corner_slacks $text
} -returnCodes error -result {section slow setup holds a path of type min}

test corners-unlabelled {a path without its corner line fails} -body {
    regsub {Corner: slow\n} $timing {} text
    flow::corner_slacks $text
} -returnCodes error -result {section slow setup has 3 slacks but not one corner and path type for each}

test corners-duplicate {a section given twice fails} -body {
    flow::corner_slacks "$timing==== slow setup\n"
} -returnCodes error -result {section slow setup appears twice}

test worst-path-latch {the worst fast setup path ends at the clock gate's latch, which borrows} -body {
    dict get [flow::corner_slacks $timing] fast setup_path
} -result {{gate_latched$_DLATCH_P_} 0.378}

test worst-path-flop {the worst fast hold path ends at a register and borrows nothing} -body {
    dict get [flow::corner_slacks $timing] fast hold_path
} -result {{count[0]$_DFFE_NN0P_} {}}

# Figures from a work folder laid out as the flow leaves it

proc work_folder {skip} {
    set work [file join [tcltest::temporaryDirectory] flow_work[incr ::runs]]
    set reports [file join $work reports sky130hd sar_control base]
    set logs [file join $work logs sky130hd sar_control base]
    file mkdir $reports $logs
    foreach {case folder name} [list \
            flow_route.log $logs 5_2_route.log \
            flow_route_drc.rpt $reports 5_route_drc.rpt \
            flow_drc.lyrdb $reports 6_drc.lyrdb \
            flow_corners.rpt $reports 6_corners.rpt] {
        if {$name ne $skip} {
            file copy [file join $::cases $case] [file join $folder $name]
        }
    }
    return $work
}

test figures-known {route and DRC markers add up, slacks by corner} -body {
    set lines [flow::figures [work_folder {}]]
    lsearch -all -inline -regexp $lines { = }
} -result {{route_violations = 2} {gds_drc_violations = 2} {drc_violations = 4} {setup_slack_slow_ns = 12.500} {hold_slack_slow_ns = 0.273} {setup_slack_fast_ns = 0.000} {hold_slack_fast_ns = -0.042}}

test figures-borrow-note {the latch's borrowed time is printed beside its slack} -body {
    lsearch -inline [flow::figures [work_folder {}]] {worst setup path at fast*}
} -result {worst setup path at fast ends at gate_latched$_DLATCH_P_, a latch borrowing 0.378 ns}

test figures-no-timing {a work folder without the timing report fails} -body {
    flow::figures [work_folder 6_corners.rpt]
} -returnCodes error -match glob -result {missing report */6_corners.rpt}

test figures-no-drc {a work folder without the KLayout report fails} -body {
    flow::figures [work_folder 6_drc.lyrdb]
} -returnCodes error -match glob -result {missing report */6_drc.lyrdb}

file delete -force {*}[glob -nocomplain -directory [tcltest::temporaryDirectory] flow_work*]
cleanupTests
