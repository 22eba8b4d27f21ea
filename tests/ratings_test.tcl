# Tests of the ratings bench's reading of the ngspice listing and node voltages
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ratings.tcl]

proc case_text {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
set listing [case_text ratings_listing.txt]
set modes [case_text ratings_modes.log]
set netlist {
.subckt pass_device gate vin vout sense vss
XP1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5
XCC gate vout sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends
.subckt input_switch a b
xc1 ss vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 $ comment
XM10 ss cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
}

# Netlist and listing

test mim-instances {MIM instances of either kind, lower case, nothing else} -body {
    ratings::mim_instances $netlist
} -result {xc1 xcc}

test devices-mos {MOS terminals in d g s b order} -body {
    lassign [ratings::devices $listing {xcc xc1}] mos caps
    list [dict get $mos xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5] [dict size $mos]
} -result {{xdut.d1 xdut.g1 0 0} 2}

test devices-mims {only capacitors of MIM instances, whatever the case of the name} -body {
    lassign [ratings::devices $listing {xcc xc1}] mos caps
    lsort [dict keys $caps]
} -result {xdut.xpass.xcc xdut.xsw.XC1}

test devices-no-mos {a listing without MOS devices fails} -body {
    ratings::devices "  20 : c.xdut.xpass.xcc.c1 a b c= 1p" {xcc}
} -returnCodes error -result {the listing holds no MOS device}

# Node voltages

test voltages-modes {both modes read, branch currents left out} -body {
    set voltages [ratings::node_voltages $modes]
    list [dict keys $voltages] [dict get $voltages regulating xdut.d1] \
        [dict exists $voltages waiting vsrc#branch]
} -result {{waiting regulating} 6.5 0}

test voltages-garbled {a value that is no number fails with its node and mode} -body {
    ratings::node_voltages [string map {{xdut.g1 = 1.0} {xdut.g1 = nan}} $modes]
} -returnCodes error -result {node xdut.g1 in mode regulating is not a number: "nan"}

test voltage-missing {a node with no voltage fails} -body {
    ratings::voltage {vin 5.5} xdut.lost
} -returnCodes error -result {no voltage for node xdut.lost}

test voltage-ground {ground reads 0 V} -body {
    ratings::voltage {vin 5.5} 0
} -result 0.0

# Worst cases, known answers

proc worst_of {text} {
    set devices [ratings::devices $::listing {xcc xc1}]
    ratings::worst $devices [ratings::node_voltages $text]
}

test worst-gate {gate to drain 5.5 V of the nfet in regulating beats gate to source 5.0 V} -body {
    dict get [worst_of $modes] gate
} -result {5.5 xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5 regulating}

test worst-drain {drain 6.5 V in regulating} -body {
    dict get [worst_of $modes] drain
} -result {6.5 xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5 regulating}

test worst-mim {MIM 5.5 V gate to vout in waiting; the same as a magnitude} -body {
    dict get [worst_of $modes] mim
} -result {5.5 xdut.xpass.xcc waiting}

test worst-order {the modes in the other order give the same worst cases} -body {
    set split [string first "@mode regulating" $modes]
    set first [string range $modes 0 [expr {$split - 1}]]
    set second [string map {"@done\n" ""} [string range $modes $split end]]
    set swapped "$second$first@done\n"
    expr {[dict get [worst_of $swapped] gate] eq [dict get [worst_of $modes] gate]
          && [dict get [worst_of $swapped] mim] eq [dict get [worst_of $modes] mim]}
} -result 1

test worst-each {every MIM keeps its own largest voltage} -body {
    dict get [worst_of $modes] each
} -result {xdut.xpass.xcc {5.5 waiting} xdut.xsw.XC1 {1.2 regulating}}

# Log checks

test log-fallback {a transient operating point fails the run} -body {
    ratings::check_log "Note: Transient op started\n@done"
} -returnCodes error -result {ngspice: Note: Transient op started}

test log-unfinished {a log without its last line fails} -body {
    ratings::check_log "@mode waiting\nvin = 5.5"
} -returnCodes error -result {control block did not finish}

test log-good {the made-up log passes} -body {
    ratings::check_log $modes
} -result {}

cleanupTests
