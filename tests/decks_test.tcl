# Known-answer tests of the figures that the bench decks compute in their control blocks
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build decks_work]

# The control block of a bench, taken exactly as it stands in the deck
proc control_block {bench} {
    set channel [open [file join $::root benches $bench.sp] r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.control\s*$} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [regexp {^\.endc\s*$} $line]} {
            return [join $lines \n]
        }
    }
    error "benches/$bench.sp has no .control ... .endc block"
}

# Runs a case circuit behind a bench's control block, once, and keeps the log beside the deck.
# The bench's own netlist and .include lines are left out, so no PDK is read.
proc run_case {bench case} {
    if {[info exists ::logs($case)]} {
        return $::logs($case)
    }
    set channel [open [file join $::cases $case.cir] r]
    set circuit [read $channel]
    close $channel

    set folder [file join $::work $case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$circuit\n[control_block $bench]\n.end"
    close $channel

    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} log
    cd $here
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    set ::logs($case) $log
}

# Error lines void a run, as they do in sign-off. A failed measure only leaves its own figure out.
proc errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {([regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp {Timestep too small|simulation\(s\) aborted} $line])
                && ![regexp -nocase {^\s*error: measure\s} $line]} {
            lappend found $line
        }
    }
    return $found
}

# One figure of a run: its value, "error" when ngspice reported an error, or "none" when the
# deck printed no number under that name
proc figure {bench case name} {
    set log [run_case $bench $case]
    if {[llength [errors $log]]} {
        return error
    }
    set value {}
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> found text] && [string equal -nocase $found $name]} {
            set value $text
        }
    }
    if {![string is double -strict $value]} {
        return none
    }
    return $value
}

proc figures {bench case args} {
    lmap name $args {figure $bench $case $name}
}

# Expected results are value and tolerance pairs
customMatch within {apply {{expected actual} {
    if {[llength $actual] * 2 != [llength $expected]} {
        return 0
    }
    foreach value $actual {want tolerance} $expected {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# dropout

test dropout-known {VOUT 2% below its regulated level, read on the falling VIN sweep} -body {
    figures dropout deck_dropout_known dropout_mv regulation_error_mv
} -match within -result {177.9 0.1 10 0.01}

test dropout-stuck-gate {a gate stuck at 0 V gives no dropout} -body {
    figure dropout deck_dropout_stuck_gate dropout_mv
} -result none

test dropout-low {a level 35 mV below 1.8 V gives no dropout} -body {
    figure dropout deck_dropout_low dropout_mv
} -result none

test dropout-no-crossing {a sweep that never reaches the 2% point gives no dropout} -body {
    figure dropout deck_dropout_no_crossing dropout_mv
} -match regexp -result {^(error|none)$}

# loop

test loop-known-0ma {margin, unity-gain frequency, crossings and 100 kHz gain at no load} -body {
    figures loop deck_loop_known pm_0ma_deg ugf_0ma_hz crossings_0ma gain_100k_0ma_db
} -match within -result {51.835 0.02 786151 800 1 0 19.9568 0.001}

test loop-known-20ma {the same figures at 20 mA, from a different loop} -body {
    figures loop deck_loop_known pm_20ma_deg ugf_20ma_hz crossings_20ma gain_100k_20ma_db
} -match within -result {90.006 0.02 3e6 3000 1 0 29.5424 0.001}

test loop-worst-first {the first of three crossings has the worst margin} -body {
    figures loop deck_loop_worst pm_0ma_deg ugf_0ma_hz crossings_0ma
} -match within -result {36.675 0.5 240047 1000 3 0}

test loop-worst-last {the last of three crossings has the worst margin} -body {
    figures loop deck_loop_worst pm_20ma_deg ugf_20ma_hz crossings_20ma
} -match within -result {45.182 0.5 1.23724e6 4000 3 0}

test loop-sign-swapped {positive feedback reads as a negative margin} -body {
    figure loop deck_loop_refused pm_0ma_deg
} -match within -result {-128.165 0.02}

test loop-low-gain {a loop with 10 dB at low frequency gives no margin} -body {
    figure loop deck_loop_refused pm_20ma_deg
} -result none

# amplifier as the calibration follower

test amp-follower-known {margin, unity-gain frequency, crossings, low-frequency gain and cal_out} -body {
    figures amp_follower deck_amp_follower_known pm_deg ugf_hz crossings dc_gain_db cal_out_v
} -match within -result {51.835 0.02 786151 800 1 0 80 0.01 1.15 1e-6}

test amp-follower-worst-first {the first of three crossings has the worst margin} -body {
    figures amp_follower deck_amp_follower_worst_first pm_deg ugf_hz crossings
} -match within -result {36.675 0.5 240047 1000 3 0}

test amp-follower-worst-last {the last of three crossings has the worst margin} -body {
    figures amp_follower deck_amp_follower_worst_last pm_deg ugf_hz crossings
} -match within -result {45.182 0.5 1.23724e6 4000 3 0}

test amp-follower-rail {cal_out 150 mV from VREF gives no margin} -body {
    figure amp_follower deck_amp_follower_rail pm_deg
} -result none

test amp-follower-sign-swapped {positive feedback gives no margin} -body {
    figure amp_follower deck_amp_follower_positive pm_deg
} -result none

# follower phase and evaluate gain

test follower-known {margin and unity-gain frequency of the follower loop} -body {
    figures follower deck_follower_known follower_pm_deg follower_ugf_hz
} -match within -result {51.835 0.05 786151 800}

test follower-eval-gain {offset growth over the evaluate window} -body {
    figure follower deck_follower_known eval_gain
} -match within -result {12 1e-4}

test follower-eval-gain-below {an offset below VREF grows the same way} -body {
    figure follower deck_follower_worst_first eval_gain
} -match within -result {8.5 1e-4}

test follower-worst-first {the first of three crossings has the worst margin} -body {
    figure follower deck_follower_worst_first follower_pm_deg
} -match within -result {36.675 0.5}

test follower-worst-last {the last of three crossings has the worst margin} -body {
    figure follower deck_follower_worst_last follower_pm_deg
} -match within -result {45.182 0.5}

test follower-sign-swapped {positive feedback never reads as a passing margin: none is printed} -body {
    figure follower deck_follower_positive follower_pm_deg
} -result none

# supply rejection

test psrr-known {rejection at 100 kHz and at 10 kHz} -body {
    figures psrr deck_psrr_known psrr_db psrr_10k_db
} -match within -result {43.0103 0.001 60.0432 0.001}

test psrr-no-ac {a supply without AC stimulus gives no rejection} -body {
    figure psrr deck_psrr_no_ac psrr_db
} -match regexp -result {^(error|none)$}

# quiescent current

test iq-known {input current averaged from 8 to 10 us} -body {
    figure iq deck_iq_known iq_ua
} -match within -result {30 0.01}

test iq-no-supply {no source named vsrc gives no current} -body {
    figure iq deck_iq_no_supply iq_ua
} -match regexp -result {^(error|none)$}

# bias start-up

test biasstart-known {settling of both ramps from their 2.3 V instants, the 1 ms ramp worse} -body {
    figures biasstart deck_biasstart_known settle_10us_us settle_1ms_us settle_us iamp_dc_ua
} -match within -result {3 0.01 7.5 0.01 7.5 0.01 10 1e-6}

test biasstart-fast-worse {the 10 us ramp worse, the 1 ms ramp settled before its 2.3 V instant} -body {
    figures biasstart deck_biasstart_fast_worse settle_10us_us settle_1ms_us settle_us iamp_dc_ua
} -match within -result {7 0.01 0 0 7 0.01 20 1e-6}

test biasstart-drift {a current that ends 10% high gives no settling} -body {
    figure biasstart deck_biasstart_drift settle_us
} -result none

test biasstart-dead {a bias generator that never starts gives no settling} -body {
    figure biasstart deck_biasstart_dead settle_us
} -match regexp -result {^(error|none)$}

# soft start

test softstart-known {2% settling after the later, higher peak, and the lag of fb} -body {
    figures softstart deck_softstart_known settle_2pct_us overshoot_mv fb_lag_mv vout_start
} -match within -result {8.56 0.005 50 0.01 30 0.01 0 1e-6}

test softstart-ring {2% settling and overshoot with the higher peak first} -body {
    figures softstart deck_softstart_ring settle_2pct_us overshoot_mv fb_lag_mv
} -match within -result {4.7556 0.005 70 0.01 50 0.01}

test softstart-late-drop {VOUT that leaves its band before the end gives no settling} -body {
    figure softstart deck_softstart_late_drop settle_2pct_us
} -match regexp -result {^(error|none)$}

# trim DAC

test dac-middle {largest DNL at the 15 to 16 step} -body {
    figures dac deck_dac_middle dnl_lsb full_scale_na lsb_na
} -match within -result {0.476190 1e-5 630 0.01 20.32258 1e-4}

test dac-first {largest DNL at the first step} -body {
    figures dac deck_dac_first dnl_lsb full_scale_na
} -match within -result {1.162791 1e-5 645 0.01}

test dac-last {largest DNL, a short step, at the last step} -body {
    figures dac deck_dac_last dnl_lsb full_scale_na
} -match within -result {0.743802 1e-5 605 0.01}

test dac-dead {a DAC that ignores its trim inputs gives no DNL} -body {
    figure dac deck_dac_dead dnl_lsb
} -match regexp -result {^(error|none)$}

test dac-no-branch {no vfb branch current gives no DNL} -body {
    figure dac deck_dac_no_branch dnl_lsb
} -match regexp -result {^(error|none)$}

# dynamic biaser at rest

test dyn-rest-known {rest boost, and the nearer trip on the low side} -body {
    figures dyn_rest deck_dyn_rest_known boost_ua trip_mv
} -match within -result {0.002 1e-6 29.875 0.15}

test dyn-rest-high-side {rest boost, and the nearer trip on the high side} -body {
    figures dyn_rest deck_dyn_rest_high_side boost_ua trip_mv
} -match within -result {0.05 1e-6 24.875 0.15}

test dyn-rest-one-sided {a boost that never trips on one side gives no trip point} -body {
    figure dyn_rest deck_dyn_rest_one_sided trip_mv
} -match regexp -result {^(error|none)$}

# power-on reset

test por-known {release levels, hysteresis, release delay, idle current and re-arming} -body {
    figures por deck_por_known release_low_v release_high_v hysteresis_mv release_delay_us idle_ua rearm_ok
} -match within -result {1.305 1e-4 1.575 1e-4 180 0.1 0.2 1e-4 2.5 1e-4 1 0}

test por-order {lowest release and longest delay on the first ramp, the rest on the last} -body {
    figures por deck_por_order release_low_v release_high_v hysteresis_mv release_delay_us rearm_ok
} -match within -result {1.26 1e-4 1.62 1e-4 90 0.1 0.4 1e-4 1 0}

test por-early-release {a reset that releases while VDDL is at 0 V does not re-arm} -body {
    figures por deck_por_early_release rearm_ok release_low_v
} -match within -result {0 0 0 1e-4}

test por-no-reassert {a reset that never asserts again gives no re-arm figure of 1} -body {
    figure por deck_por_no_reassert rearm_ok
} -match regexp -result {^(error|none|0)$}

# load step

test loadstep-known {undershoot and overshoot against their own levels, deeper dip and peak first} -body {
    figures loadstep deck_loadstep_known undershoot_mv overshoot_mv xa_min_v xb_min_v
} -match within -result {190 0.01 55 0.01 0.45 1e-6 0.4 1e-6}

test loadstep-second {the same figures with the deeper dip and higher peak second} -body {
    figures loadstep deck_loadstep_second undershoot_mv overshoot_mv xa_min_v xb_min_v
} -match within -result {200 0.01 80 0.01 0.5 1e-6 0.35 1e-6}

# load step at code 20

test loadstep-trimmed-known {undershoot against the level before the step, deeper dip first} -body {
    figures loadstep_trimmed deck_loadstep_trimmed_known undershoot_mv
} -match within -result {204 0.01}

test loadstep-trimmed-second {the same with the deeper dip second} -body {
    figures loadstep_trimmed deck_loadstep_trimmed_second undershoot_mv
} -match within -result {174 0.01}

cleanupTests
