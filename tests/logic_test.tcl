# Tests of the logic bench: its reading of the testbench's counts, and the reset test on a planted reset fault
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic.tcl]
set cases [file join $root tests cases]

proc temporary_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# A copy of the sources that the bench compiles, in a folder of its own
proc project_copy {} {
    set folder [temporary_folder]
    foreach path {rtl model tb} {
        file copy [file join $::root $path] [file join $folder $path]
    }
    return $folder
}

proc in_folder {folder script} {
    set here [pwd]
    cd $folder
    set status [catch {uplevel 1 $script} result options]
    cd $here
    return -options $options $result
}

set bench_ok "PASS one: a\nFAIL two: b\nPASS three: c\nchecks = 3\nfailures = 1\n"

# Counts

test count-known {a count is read from its own line} -body {
    logic::count "run x\nfailures = 12\nchecks = 40\n" failures
} -result 12

test count-zero {zero is a count} -body {
    logic::count "reset_unknowns = 0\n" reset_unknowns
} -result 0

test count-missing {a missing line is an error, never a zero} -body {
    logic::count "checks = 3\n" failures
} -returnCodes error -result {no line "failures = N" in the output}

test count-repeated {a count printed twice is an error} -body {
    logic::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result {"failures" is printed 2 times}

test count-negative {a negative count is garbled} -body {
    logic::count "failures = -1\n" failures
} -returnCodes error -result {failures is not a count: "-1"}

test count-fraction {a fraction is garbled} -body {
    logic::count "reset_unknowns = 0.5\n" reset_unknowns
} -returnCodes error -result {reset_unknowns is not a count: "0.5"}

test count-empty {an empty value is garbled} -body {
    logic::count "failures = \n" failures
} -returnCodes error -result {failures is not a count: ""}

test count-other-name {a longer name does not stand in for the one asked} -body {
    logic::count "old_failures = 0\n" failures
} -returnCodes error -result {no line "failures = N" in the output}

# Agreement of the counts with the check lines

test bench-failures-known {checks and failures agree with the lines} -body {
    logic::bench_failures $bench_ok
} -result {3 1}

test bench-failures-hidden {a FAIL line that the count leaves out is an error} -body {
    logic::bench_failures [string map {"failures = 1" "failures = 0"} $bench_ok]
} -returnCodes error -match glob -result {the testbench prints 3 checks and 0 failures,*but 2 PASS and 1 FAIL lines}

test bench-failures-short {fewer check lines than checks (a run that stopped early) is an error} -body {
    logic::bench_failures [string map {"checks = 3" "checks = 4"} $bench_ok]
} -returnCodes error -match glob -result {the testbench prints 4 checks and 1 failures,*}

test bench-failures-none {a testbench that ran no check is an error} -body {
    logic::bench_failures "checks = 0\nfailures = 0\n"
} -returnCodes error -result {the testbench ran no check}

# Reset test on the design and on a planted reset fault

test reset-design {the design's outputs are all known after reset} -setup {
    set folder [temporary_folder]
} -body {
    in_folder $root {
        logic::count [logic::simulate $folder reset $logic::reset_sources] reset_unknowns
    }
} -cleanup {
    file delete -force $folder
} -result 0

test reset-planted {with trim left out of the reset, the test counts its five bits} -setup {
    set folder [project_copy]
} -body {
    in_folder $folder {
        exec patch -p1 -i [file join $cases reset_trim_unreset.patch]
        set text [logic::simulate $folder reset $logic::reset_sources]
    }
    list [logic::count $text reset_unknowns] [regexp -all -inline -line {^unknown output .*$} $text]
} -cleanup {
    file delete -force $folder
} -result {5 {{unknown output trim[4]} {unknown output trim[3]} {unknown output trim[2]} {unknown output trim[1]} {unknown output trim[0]}}}

test bench-missing-source {a bench whose testbench is missing cannot run, and fails} -setup {
    set folder [project_copy]
    file delete [file join $folder tb newslew_tb.sv]
} -body {
    in_folder $folder {
        logic::main [file join $folder work]
    }
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {missing source tb/newslew_tb.sv}

test bench-script-exit {the script exits non-zero when a simulation cannot run} -setup {
    set folder [project_copy]
    file copy [file join $root benches] [file join $folder benches]
    file delete [file join $folder tb newslew_tb.sv]
} -body {
    in_folder $folder {
        set status [catch {exec tclsh benches/logic.tcl work 2>@1} output]
    }
    list $status [regexp -inline -line {^logic: .*$} $output]
} -cleanup {
    file delete -force $folder
} -result {1 {{logic: missing source tb/newslew_tb.sv}}}

cleanupTests
