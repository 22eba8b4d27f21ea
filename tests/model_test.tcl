# Known-answer tests of the model bench's calculations and of its reading of netlists and logs
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || ![near $a $e]} {
            return 0
        }
    }
    return 1
}}}

# Dict values in the order of the keys given
proc pick {values args} {
    lmap key $args {dict get $values $key}
}

# Amplifier from the two AC runs

set omega [expr {2 * acos(-1) * 0.1}]

# Gate node of 0.4 nS in parallel with 1 nF (the Miller capacitance at 0.1 Hz)
proc gate_runs {gm conductance capacitance} {
    set denominator [expr {$conductance ** 2 + ($::omega * $capacitance) ** 2}]
    set impedance_real [expr {$conductance / $denominator}]
    set impedance_imaginary [expr {-$::omega * $capacitance / $denominator}]
    list [list [expr {$gm * $impedance_real}] [expr {$gm * $impedance_imaginary}]] \
        [list $impedance_real $impedance_imaginary]
}

test amplifier-known {gm and the gate conductance come back through the capacitive load} -body {
    model::amplifier {*}[gate_runs 8e-6 4e-10 1e-9]
} -match near -result {8e-6 4e-10}

test amplifier-negative-conductance {a negative conductance is returned, not refused} -body {
    model::amplifier {*}[gate_runs 117e-6 -6.6e-7 5e-12]
} -match near -result {117e-6 -6.6e-7}

test amplifier-wrong-sign {an input that moves the gate the wrong way fails} -body {
    model::amplifier {*}[gate_runs -8e-6 4e-10 1e-9]
} -returnCodes error -match glob -result {*the wrong way}

test amplifier-phase {a gm with a phase fails} -body {
    lassign [gate_runs 8e-6 4e-10 1e-9] input impedance
    lset input 1 [expr {[lindex $input 1] + 0.1 * [lindex $input 0]}]
    model::amplifier $input $impedance
} -returnCodes error -match glob -result {gm has a phase*}

test adaptive-known {gm per ampere and the no-load end of the line} -body {
    model::adaptive 0.5e-3 20e-3 8e-6 86e-6
} -match near -result {6e-6 0.004}

test adaptive-order {the loads must rise} -body {
    model::adaptive 20e-3 0.5e-3 86e-6 8e-6
} -returnCodes error -result {the heavy load must be above the light one}

# Boost and slew from the core ramps

test boost-trip {1 uA reached between -40 and -50 mV, interpolated} -body {
    model::boost_trip {{0 0} {-0.02 1e-8} {-0.04 0.5e-6} {-0.05 1.5e-6} {-0.06 40e-6}} 1e-6
} -match near -result 0.045

test boost-trip-first {the first crossing counts, not a later one} -body {
    model::boost_trip {{0 0} {-0.03 2e-6} {-0.04 0.5e-6} {-0.05 3e-6}} 1e-6
} -match near -result 0.015

test boost-trip-on-at-start {a boost already on at the start fails} -body {
    model::boost_trip {{0 2e-6} {-0.05 40e-6}} 1e-6
} -returnCodes error -match glob -result {the boost is 2e-06 A at the start*}

test boost-trip-never {a boost that never reaches the level fails} -body {
    model::boost_trip {{0 0} {-0.1 0.5e-6} {-0.25 0.9e-6}} 1e-6
} -returnCodes error -result {the boost never reaches 1e-6 A on the way down}

set rest {{0 0 0} {-0.1 -0.7e-6 0} {-0.25 -0.8e-6 0} {0 0 0} {0.25 0.75e-6 0}}
set boosted {{0 0 0} {-0.04 -0.3e-6 0.5e-6} {-0.05 -4e-6 40e-6} {-0.25 -14e-6 50e-6}
             {-0.05 -5e-6 48e-6} {0.1 3e-6 10e-6} {0.25 8e-6 10.5e-6}}

test core-figures {sink at rest, source at rest, boosted sink, both boosts and the trip} -body {
    pick [model::core_figures $rest $boosted] i_rest i_rest_source slew_boosted boost_max boost_max_falling boost_trip
} -match near -result {0.8e-6 0.75e-6 14e-6 50e-6 10.5e-6 0.0401265823}

test core-figures-order {the largest boost wins wherever it lies on the ramp} -body {
    set late [lreplace $boosted 3 3 {-0.25 -14e-6 45e-6}]
    lset late 4 {-0.05 -5e-6 48e-6}
    dict get [model::core_figures $rest $late] boost_max
} -match near -result 48e-6

test core-figures-trip-down {the trip is read on the way down only} -body {
    set hysteresis [linsert $boosted 5 {-0.02 -1e-6 30e-6}]
    dict get [model::core_figures $rest $hysteresis] boost_trip
} -match near -result 0.0401265823

test core-figures-one-sign {a ramp that stays on one side fails} -body {
    model::core_figures {{0 0 0} {-0.1 -0.7e-6 0} {-0.25 -0.8e-6 0}} $boosted
} -returnCodes error -result {the rest ramp does not span both signs of the input difference}

test core-figures-no-sink {an amplifier that never pulls the gate down fails} -body {
    model::core_figures {{0 0 0} {-0.1 0.1e-6 0} {0.25 0.75e-6 0}} $boosted
} -returnCodes error -result {the amplifier never pulls the gate down at rest}

# Edge at 0.5 us, 10 ns long: its middle is 0.505 us
set step_samples {{0 0 0} {0.5e-6 0 0} {0.53e-6 0 0.5e-6} {0.54e-6 -2e-6 2e-6}
                  {0.56e-6 -10e-6 40e-6} {1.5e-6 -10e-6 40e-6}}

test step-figures {settled sink, delay to half of it and to 1 uA of boost} -body {
    pick [model::step_figures $step_samples 0.5e-6 10e-9 0.2e-6 1e-6] step_sink step_delay boost_delay
} -match near -result {10e-6 42.5e-9 28.3333333e-9}

test step-figures-no-sink {a step that leaves the gate current at zero fails} -body {
    model::step_figures {{0 0 0} {0.5e-6 0 0} {1.5e-6 0 0}} 0.5e-6 10e-9 0.2e-6 1e-6
} -returnCodes error -result {the amplifier does not pull the gate down after the step}

# Pass device

# Square law with k = 0.1 A/V^2 and Vt = 0.87 V at VIN 3.3 V, swept in 10 mV steps
set gates {}
set currents {}
for {set k 0} {$k <= 330} {incr k} {
    set gate [expr {$k * 0.01}]
    set drive [expr {3.3 - $gate - 0.87}]
    lappend gates $gate
    lappend currents [expr {$drive > 0 ? 0.1 * $drive ** 2 : 0.0}]
}

test gate-at {gate voltage of 0.5 mA, exact for a square law} -body {
    model::gate_at $gates $currents 0.5e-3
} -match near -result [expr {3.3 - 0.87 - sqrt(0.005)}]

test gate-at-missing {a current beyond the sweep fails} -body {
    model::gate_at $gates $currents 1.0
} -returnCodes error -result {the pass current never reaches 1 A in the sweep}

# Pass law with k = 0.12 A/V^2, Vt = 0.9 V and vs = 70 mV at VIN 3.3 V
proc pass_point {current} {
    set drive [expr {0.9 + 0.07 * [model::inverse_softplus [expr {sqrt($current / 0.12) / 0.07}]]}]
    return [list [expr {3.3 - $drive}] $current]
}

test pass-current {square law at large drive} -body {
    expr {abs([model::pass_current 0.12 0.9 0.07 1.4] / (0.12 * 0.5 ** 2) - 1) < 1e-3}
} -result 1

test pass-current-weak {exponential of slope 2/vs below Vt} -body {
    set ratio [expr {[model::pass_current 0.12 0.9 0.07 0.2] / [model::pass_current 0.12 0.9 0.07 0.13]}]
    expr {abs($ratio / exp(2.0) - 1) < 1e-3}
} -result 1

test pass-law {k, Vt and vs back from three points} -body {
    model::pass_law 3.3 [pass_point 0.5e-3] [pass_point [expr {sqrt(0.5e-3 * 20e-3)}]] [pass_point 20e-3]
} -match near -result {0.12 0.9 0.07}

test pass-law-square {a square law comes back with a vs near zero} -body {
    set points [lmap current {0.5e-3 3.16e-3 20e-3} {
        list [expr {3.3 - 0.87 - sqrt($current / 0.1)}] $current
    }]
    lassign [model::pass_law 3.3 {*}$points] k vt vs
    list [expr {abs($k / 0.1 - 1) < 0.01}] [expr {abs($vt - 0.87) < 1e-3}] [expr {$vs < 5e-3}]
} -result {1 1 1}

test pass-law-flat {a middle point above the square law fails} -body {
    set points [lmap current {0.5e-3 3.16e-3 20e-3} {
        list [expr {3.3 - 0.87 - sqrt($current / 0.1)}] $current
    }]
    lset points 1 1 4e-3
    model::pass_law 3.3 {*}$points
} -returnCodes error -result {the pass current between the loads lies above the square law through them}

test pass-law-falling {a current that falls with the drive fails} -body {
    model::pass_law 3.3 {2.3 0.5e-3} {2.2 3e-3} {2.4 20e-3}
} -returnCodes error -result {the pass current falls as the gate drive grows}

# Rows {voltage gate_part output_part} at 1 MHz: cgate 1.8 and 2.2 pF, Miller 2.5 pF on the
# gate's side and 3 pF on the drain's, 100 pF on VOUT
set megahertz [expr {2 * acos(-1) * 1e6}]
set gate_rows [list \
    [list 2.35 [expr {-$megahertz * 4.3e-12}] [expr {$megahertz * 3e-12}]] \
    [list 1.98 [expr {-$megahertz * 4.7e-12}] [expr {$megahertz * 3e-12}]]]
set output_rows [list \
    [list 2.35 [expr {$megahertz * 2.5e-12}] [expr {-$megahertz * 102.5e-12}]] \
    [list 1.98 [expr {$megahertz * 2.5e-12}] [expr {-$megahertz * 102.5e-12}]]]

test capacitances {gate, Miller on the gate's side, output and the drain's coupling} -body {
    pick [model::capacitances $gate_rows $output_rows $megahertz] cgate cmiller cout cdrain_gate
} -match near -result {2e-12 2.5e-12 100e-12 3e-12}

test capacitances-sign {a capacitance read with the wrong sign fails} -body {
    set flipped $output_rows
    foreach k {0 1} {
        lset flipped $k 1 [expr {-[lindex $flipped $k 1]}]
    }
    model::capacitances $gate_rows $flipped $megahertz
} -returnCodes error -match glob -result {cmiller is -2.5e-12 F, not positive}

test capacitances-garbled {a short row fails} -body {
    model::capacitances [lreplace $gate_rows 0 0 {2.35 1e-5}] $output_rows $megahertz
} -returnCodes error -match glob -result {an AC row is garbled*}

test mean-trapezoid {ends weigh half} -body {
    model::mean {1 2 4}
} -match near -result 2.25

# Model plusargs

set parameters [dict create vref 1.2 ratio 1.5 cout 100e-12 cmiller 2.5e-12 cgate 2e-12 \
    gm 8e-6 gm_zero 6e-6 gm_per_a 0.004 pass_light 0.5e-3 rout 2e9 i_rest 0.8e-6 \
    boost_max 50e-6 boost_max_falling 10.5e-6 step_sink 11e-6 step_delay 37e-9 \
    boost_trip 0.045 pass_k 0.1 pass_vt 0.87 pass_vs 0.07 vos -1.26e-3 rdiv 90e3 light 0.5e-3]

test model-values {gm at no load, the light-load slew taken back there, the boost at the gate} -body {
    pick [model::model_values $parameters] gm i_rest boost_sink
} -match near -result {6e-6 0.6e-6 10.2e-6}

test plusargs {names, SI values, the offset's sign kept and the DAC step at zero} -body {
    set arguments [model::plusargs $parameters]
    list [llength $arguments] [lsearch -inline $arguments +i_rest=*] [lsearch -inline $arguments +vos=*] \
        [lsearch -inline $arguments +dac_step=*] [lsearch -inline $arguments +iload=*] \
        [lsearch -inline $arguments +amp_delay=*] [lsearch -inline $arguments +boost_sink=*] \
        [lsearch -inline $arguments +boost_max_falling=*]
} -result {21 +i_rest=6.000000e-07 +vos=-1.260000e-03 +dac_step=0.000000e+00 +iload=5.000000e-04 +amp_delay=3.700000e-08 +boost_sink=1.020000e-05 +boost_max_falling=1.050000e-05}

# Undershoot and agreement

# 1.8 V, a dip to 1.6 V at 5.08 us, back by 5.5 us; the 4 to 5 us level is 1.8 V
set times {0 4e-6 5e-6 5.08e-6 5.5e-6 12e-6 20e-6}
set dip {1.8 1.8 1.8 1.6 1.79 1.79 1.8}

test undershoot {the 4 to 5 us mean less the lowest point} -body {
    model::undershoot $times $dip
} -match near -result 0.2

test undershoot-window {a dip after 12 us does not count} -body {
    model::undershoot {0 4e-6 5e-6 5.08e-6 12e-6 13e-6 20e-6} {1.8 1.8 1.8 1.7 1.8 1.2 1.8}
} -match near -result 0.1

test error-below {a model 20 mV under a 200 mV undershoot is 10%} -body {
    model::error_pct 0.18 0.2
} -match near -result 10.0

test error-above {the same 20 mV above is 10% too} -body {
    model::error_pct 0.22 0.2
} -match near -result 10.0

test error-order {the transistors' undershoot is the reference} -body {
    model::error_pct 0.2 0.18
} -match near -result 11.1111111

test error-zero {no transistor undershoot fails} -body {
    model::error_pct 0.2 0
} -returnCodes error -match glob -result {*not positive}

# Settling through benches/loadstep_post.tcl, on the wave of its own tests
test settling {the post script's figures for a written wave} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_settling]
    file mkdir $folder
    set channel [open [file join $folder loadstep.dat] w]
    set wave {0 1.8 5e-6 1.8 5.1e-6 1.6 5.8e-6 1.795 12e-6 1.795 12.1e-6 1.95 13.5e-6 1.805 20e-6 1.8}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-9}]
        foreach {tb vb} $wave {
            if {$t <= $tb} {
                set v [expr {$tb == 0 ? $vb : $va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
                break
            }
            set ta $tb
            set va $vb
        }
        puts $channel [format "%.9e %.9e" $t $v]
    }
    close $channel
} -body {
    pick [model::settling $folder] settle_rise_us settle_fall_us
} -cleanup {
    file delete -force $folder
} -result {0.7641 1.4480}

test settling-missing {a folder without a waveform fails} -body {
    model::settling [file join [tcltest::temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {loadstep_post.tcl on *}

# Netlists

set library {
* cells
.subckt pass_device gate vin vout sense
+ vss
XP1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 $ comment
.ends
.subckt divider vout fb vss
XR1 vout fb vss sky130_fd_pr__res_high_po w=4 l=368
.ends
.subckt newslew_analog vin vss vout fb
xpass gate vin vout sense vss pass_device
xdiv vout fb vss divider
.ends newslew_analog
}

test subckt-ports {ports across a continuation, body without comments} -body {
    lassign [model::subckt $library pass_device] ports body
    list $ports [llength $body]
} -result {{gate vin vout sense vss} 1}

test subckt-missing {an unknown subcircuit fails} -body {
    model::subckt $library error_amp
} -returnCodes error -result {no subcircuit error_amp}

test analog-instances {ports mapped onto the placing nodes, inner nodes kept} -body {
    model::analog_instances $library {vin 0 out fb}
} -result {{xpass {gate vin out sense 0} pass_device} {xdiv {out fb 0} divider}}

test placed-moves {a port moved by name} -body {
    set instances [model::analog_instances $library {vin 0 vout fb}]
    model::placed [model::instance_of $instances pass_device] $library {vout pass_out sense sense_meter}
} -result {xpass gate vin pass_out sense_meter 0 pass_device}

test placed-unknown-port {moving a port the cell does not have fails} -body {
    set instances [model::analog_instances $library {vin 0 vout fb}]
    model::placed [model::instance_of $instances divider] $library {tail boost}
} -returnCodes error -result {divider has no port tail}

test regulating-lines {newslew_analog laid out flat with the pass current metered} -body {
    model::regulating_lines $library "* newslew_analog comment\nxdut vin 0 vout fb newslew_analog\ncload vout 0 100p"
} -result {{* newslew_analog comment} {xpass gate vin pass_out sense 0 pass_device} {xdiv vout fb 0 divider} {cload vout 0 100p} {vpass pass_out vout 0}}

test regulating-lines-missing {a setup without newslew_analog fails} -body {
    model::regulating_lines $library "cload vout 0 100p"
} -returnCodes error -result {the regulating setup places newslew_analog 0 times, once expected}

set core_library {
.subckt error_amp inp inn gate cal_out tail cal calb vin vss
.ends
.subckt dynamic_bias inp inn boost_tail vin vss
.ends
.subckt pass_device gate vin vout sense vss
.ends
.subckt dac_clamp dac_ref vss
.ends
.subckt comparator inp inn out vss
.ends
.subckt newslew_analog vin vss vout
xamp inp inn gate cal_out tail cal calb vin vss error_amp
xdyn inp inn tail vin vss dynamic_bias
xclamp dac_ref vss dac_clamp
xpass gate vin vout sense vss pass_device
xcmp cal_out vref comp vss comparator
.ends
}

test core-lines {calibration parts left out, a new cell kept, the biaser on its own input and meter} -body {
    model::core_lines [model::grounded_instances $core_library] $core_library
} -result {{xamp inp vref gate cal_out tail 0 vin vin 0 error_amp} {xdyn biaser_inp vref boost_tail vin 0 dynamic_bias} {xclamp dac_ref 0 dac_clamp} {xpass gate vin vout sense 0 pass_device}}

test core-lines-no-biaser {a core without its biaser fails} -body {
    set instances [lsearch -all -inline -not -index 2 [model::grounded_instances $core_library] dynamic_bias]
    model::core_lines $instances $core_library
} -returnCodes error -result {newslew_analog places 0 instances of dynamic_bias, one expected}

set deck {Newslew load step
.include ../spice/newslew.spice
.include lib/regulating.spice
.control
wrdata loadstep.dat v(vout)
.endc
.end}

test loadstep-deck {includes made absolute, the cells ahead of the top level, the waveform in the folder} -body {
    set lines [split [model::loadstep_deck /h/header.spice /h/cells.spice $deck /run] \n]
    lrange $lines 1 4
} -result [list ".include /h/header.spice" ".include /h/cells.spice" \
    ".include [file join $root spice newslew.spice]" ".include [file join $root benches lib regulating.spice]"]

test loadstep-deck-wrdata {the waveform goes into the folder} -body {
    lsearch -inline [split [model::loadstep_deck /h/header.spice /h/cells.spice $deck /run] \n] wrdata*
} -result {wrdata /run/loadstep.dat v(vout)}

test loadstep-deck-no-wave {a deck that writes no waveform fails} -body {
    model::loadstep_deck /h/header.spice /h/cells.spice [string map {{wrdata loadstep.dat v(vout)} {}} $deck] /run
} -returnCodes error -result {the load-step deck writes 0 waveform files, one expected}

# Logs

set log {@ point = light 2.3569 1.8019 1.20126 1.2 0.043578 0.000520044
@ point = heavy 1.97982 1.80527 1.20351 1.2 1.08509 0.0200201
@ done = 1}

test row-known {one labelled row} -body {
    model::row [model::results $log] point heavy 6
} -result {1.97982 1.80527 1.20351 1.2 1.08509 0.0200201}

test results-unfinished {a log without its last line fails} -body {
    model::results [string map {{@ done = 1} {}} $log]
} -returnCodes error -result {the control block did not finish}

test row-garbled {a value that is no number fails} -body {
    model::row [model::results [string map {1.97982 nan} $log]] point heavy 6
} -returnCodes error -match glob -result {point heavy is not a number*}

test row-twice {a row printed twice fails} -body {
    model::row [model::results "$log\n@ point = heavy 1 2 3 4 5 6"] point heavy 6
} -returnCodes error -result {ngspice printed point heavy 2 times, once expected}

test row-short {a row with a value missing fails} -body {
    model::row [model::results $log] point light 7
} -returnCodes error -result {point light has 6 values, 7 expected}

test check-log-transient-op {a fallback to the transient op fails} -body {
    model::check_log "Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
} -returnCodes error -result {ngspice: Note: Transient op started}

test check-log-clean {gmin stepping that converges is no failure} -body {
    model::check_log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

cleanupTests
