# Logic bench: the self-checking testbench around the model and the reset test of sar_control, in Icarus
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval logic {
    variable bench_sources {model/newslew.sv rtl/sar_control.sv rtl/clock_gate.sv tb/newslew_tb.sv}
    variable reset_sources {rtl/sar_control.sv rtl/clock_gate.sv tb/reset_test.sv}
}

# One line "name = N" with a count; a missing, repeated or garbled line is an error
proc logic::count {text name} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
    if {![llength $values]} {
        error "no line \"$name = N\" in the output"
    }
    if {[llength $values] > 2} {
        error "\"$name\" is printed [expr {[llength $values] / 2}] times"
    }
    set value [string trim [lindex $values 1]]
    if {![string is digit -strict $value]} {
        error "$name is not a count: \"$value\""
    }
    return [scan $value %d]
}

# The testbench's own count must agree with its PASS and FAIL lines
proc logic::bench_failures {text} {
    set checks [count $text checks]
    set failures [count $text failures]
    set passed [regexp -all -line {^PASS } $text]
    set failed [regexp -all -line {^FAIL } $text]
    if {$checks == 0} {
        error "the testbench ran no check"
    }
    if {$passed + $failed != $checks || $failed != $failures} {
        error "the testbench prints $checks checks and $failures failures,\
            but $passed PASS and $failed FAIL lines"
    }
    return [list $checks $failures]
}

# Builds and runs one Icarus simulation in folder; returns what it printed
proc logic::simulate {folder name sources} {
    foreach source $sources {
        if {![file isfile $source]} {
            error "missing source $source"
        }
    }
    set vvp [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete -force $vvp $log

    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed for $name:\n$message"
    }
    if {[catch {exec vvp -n $vvp > $log 2>@1} message]} {
        error "vvp failed for $name ($message), see $log"
    }
    return [measure::read_text $log]
}

proc logic::main {folder} {
    variable bench_sources
    variable reset_sources
    file mkdir $folder

    set bench [simulate $folder bench $bench_sources]
    lassign [bench_failures $bench] checks failures
    foreach line [regexp -all -inline -line {^FAIL .*$} $bench] {
        puts $line
    }

    set reset [simulate $folder reset $reset_sources]
    set unknowns [count $reset reset_unknowns]
    foreach line [regexp -all -inline -line {^unknown output .*$} $reset] {
        puts $line
    }

    puts "checks = $checks"
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} {
        set folder [lindex $::argv 0]
    } elseif {[catch {measure::setting SIGNOFF_DIR} folder]} {
        puts stderr "logic: $folder, and no work folder was given"
        exit 1
    }
    if {[catch {logic::main $folder} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
