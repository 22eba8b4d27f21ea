# Model parameters of each corner from a complete sign-off run, written to model/corners/CORNER.args
#
#   tclsh model/corner_args.tcl RUN_FOLDER [COMMIT]

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib measure.tcl]

namespace eval corner_args {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow fast}

    # Plusargs of the model bench: the block parameters that every run must give, and the ones
    # that belong to the bench's own load step. Any other plusarg of the model is kept as well.
    variable block {vref ratio cout cmiller cgate gm rout i_rest boost_max boost_max_falling
                    boost_sink amp_delay boost_trip pass_k pass_vt pass_vs gm_per_a vos rdiv}
    variable run_specific {dac_step iload supply logic out}

    # az window and settling band of benches/follower_post.tcl (s, s, V)
    variable follower_window {1e-6 2.5e-6}
    variable follower_band 1e-3

    # the run folder being read
    variable run {}

    # az of sar_control lasts half a period of the 1 MHz clock (s)
    variable az_length 0.5e-6

    # the follower settling recomputed here must match the bench's printed figure (us)
    variable settle_tolerance 1e-4
}

# Files and fields

# "name = value" lines of a bench log
proc corner_args::fields {path} {
    set fields [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} [measure::read_text $path]] {
        dict set fields $name $value
    }
    return $fields
}

proc corner_args::field {fields name path} {
    if {![dict exists $fields $name]} {
        error "$path prints no $name"
    }
    set value [dict get $fields $name]
    if {![measure::is_number $value]} {
        error "$name in $path is not a number: \"$value\""
    }
    return $value
}

# A path of the run as the comments show it, from the run folder down
proc corner_args::shown {path} {
    variable run
    return [string range $path [string length $run/] end]
}

proc corner_args::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc corner_args::deviation {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Run and commit

# Path of a report input relative to the project, with "dir/.." folded
proc corner_args::folded {path} {
    set parts {}
    foreach part [file split $path] {
        if {$part eq ".."} {
            if {![llength $parts]} {
                error "report input $path leaves the project"
            }
            set parts [lrange $parts 0 end-1]
        } elseif {$part ne "."} {
            lappend parts $part
        }
    }
    return [join $parts /]
}

# The commit of the run, from the argument or the folder's name (ci_<hash>). Every tracked
# input that a report.json of the run lists must have the same SHA-256 at that commit.
proc corner_args::commit {run given} {
    variable root
    set commit $given
    if {$commit eq {} && ![regexp {_([0-9a-f]{7,40})$} [file tail [file normalize $run]] -> commit]} {
        error "the folder name $run holds no commit: give it as the second argument"
    }
    if {[catch {exec git -C $root rev-parse --verify --quiet "$commit^{commit}"} full]} {
        error "$commit is not a commit of this repository"
    }

    set reports [lsort [glob -nocomplain -type f [file join $run * report.json]]]
    if {[file join $run newslew report.json] ni $reports} {
        error "[file join $run newslew report.json] does not exist: not a sign-off run"
    }
    set checked 0
    set differing {}
    foreach report $reports {
        set text [measure::read_text $report]
        if {![regexp {"not_run":\s*\[\s*\]} $text]} {
            error "$report lists checks that were not run: the run is not complete"
        }
        if {![regexp {"inputs":\s*\{([^\}]*)\}} $text -> inputs]} {
            error "$report lists no inputs"
        }
        foreach {match path digest} [regexp -all -inline {"([^"]+)":\s*"([0-9a-f]{64})"} $inputs] {
            set path [folded $path]
            if {[string match build/* $path]} {
                continue
            }
            if {[catch {exec git -C $root show $full:$path | sha256sum} hashed]} {
                lappend differing "$path (not in $commit)"
            } elseif {[lindex $hashed 0] ne $digest} {
                lappend differing $path
            }
            incr checked
        }
    }
    if {[llength $differing]} {
        error "the run's inputs differ from commit $commit: [join [lsort -unique $differing] {, }]"
    }
    if {!$checked} {
        error "the reports of $run list no tracked input to check against $commit"
    }
    return [string range $full 0 6]
}

# Cells that the bench took from the layout, read from its cells.spice
proc corner_args::extracted {folder} {
    set cells [regexp -all -inline -line {^\* (\w+), extracted by Magic$} [measure::read_text [file join $folder cells.spice]]]
    return [lmap {match cell} $cells {set cell}]
}

# Sources

# Block parameters of the model bench's plusargs, as the bench wrote them
proc corner_args::block_parameters {spec corner} {
    variable root
    variable block
    variable run_specific
    set path [file join $spec model $corner model model.args]
    set model [measure::read_text [file join $root model newslew.sv]]
    set found [dict create]
    foreach line [split [string trim [measure::read_text $path]] \n] {
        if {![regexp {^\+(\w+)=(\S+)$} [string trim $line] -> name value]} {
            error "$path: \"$line\" is not a plusarg"
        }
        if {$name in $run_specific} {
            continue
        }
        if {![regexp "setting\\(\"$name\"" $model]} {
            error "$path holds +$name, which is not a plusarg of model/newslew.sv"
        }
        if {![measure::is_number $value]} {
            error "+$name in $path is not a plain number: \"$value\""
        }
        if {[dict exists $found $name]} {
            error "$path holds +$name twice"
        }
        dict set found $name $value
    }
    foreach name $block {
        if {![dict exists $found $name]} {
            error "$path holds no +$name"
        }
    }
    return [list $path [lmap {name value} $found {list $name $value}]]
}

# Sample numbers of the mismatch rows of values.csv at a corner
proc corner_args::sample_numbers {spec corner} {
    set path [file join $spec values.csv]
    set numbers {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp "^evaluate_gain_mismatch,$corner sample (\\d+)," $line -> number]} {
            lappend numbers $number
        }
    }
    if {![llength $numbers]} {
        error "$path has no evaluate_gain_mismatch row of $corner samples"
    }
    return [lsort -integer -unique $numbers]
}

# Figures of the trim bench's mismatch samples. A sample whose end of the DAC did not settle
# prints no reach there and says so in reach_unsettled; it is left out of the reach.
proc corner_args::trim_samples {spec corner} {
    set samples {}
    foreach number [sample_numbers $spec $corner] {
        set name ${corner}_sample_$number
        set path [file join $spec trim $name command.log]
        set fields [fields $path]
        set sample [dict create name $name \
            offset [field $fields offset_mv $path] \
            gain [field $fields eval_gain $path]]
        set missing [llength [lmap figure {reach_low_mv reach_high_mv} {
            expr {[dict exists $fields $figure] ? [continue] : $figure}
        }]]
        set unsettled [field $fields reach_unsettled $path]
        if {$missing != $unsettled} {
            error "$path prints [expr {2 - $missing}] of the two reach figures with reach_unsettled = $unsettled"
        }
        if {!$missing} {
            dict set sample low [field $fields reach_low_mv $path]
            dict set sample high [field $fields reach_high_mv $path]
        }
        lappend samples $sample
    }
    return $samples
}

# Equivalent time constant of the follower: the exponential from the bench's starting level
# to its end level that enters the settling band at the bench's settling time. The bench
# starts cal_out near a rail, so its first part is slewing.
proc corner_args::follower {spec corner} {
    variable az_length
    variable follower_window
    variable follower_band
    variable settle_tolerance
    set folder [file join $spec follower $corner]
    set log [file join $folder run.log]
    set post [file join $folder post.log]
    set gain [field [fields $log] eval_gain $log]
    set settle [expr {1e-6 * [field [fields $post] follower_settle_us $post]}]

    set data [measure::read_wrdata [file join $folder follower.dat] 1]
    set times [dict get $data time]
    set cal_out [lindex [dict get $data values] 0]
    lassign $follower_window from to
    set start [measure::value_at $times $cal_out $from]
    set final [measure::value_at $times $cal_out $to]
    lassign [measure::window $times $cal_out $from $to] window_times window_values
    set again [measure::settle_time $window_times $window_values $from $final $follower_band]
    if {abs($again - $settle) > 1e-6 * $settle_tolerance} {
        error "follower settling reads [format %.4f [expr {1e6 * $again}]] us from $folder/follower.dat,\
            [format %.4f [expr {1e6 * $settle}]] us in $post"
    }
    set swing [expr {abs($final - $start)}]
    if {$swing <= $follower_band} {
        error "cal_out moves only [format %.3g $swing] V in the follower bench at $corner"
    }
    set tau [expr {$settle / log($swing / $follower_band)}]

    # both errors at the end of the logic's follower phase
    set bench_left [expr {[measure::value_at $times $cal_out [expr {$from + $az_length}]] - $final}]
    set model_left [expr {($start - $final) * exp(-$az_length / $tau)}]
    return [dict create gain $gain settle $settle start $start final $final tau $tau log $log \
        bench_left $bench_left model_left $model_left]
}

# One corner's file

proc corner_args::corner_text {spec corner header} {
    variable az_length
    lassign [block_parameters $spec $corner] model_path block_values
    set samples [trim_samples $spec $corner]
    set follower [follower $spec $corner]

    # DAC step from the settled reaches
    set reached [lmap sample $samples {expr {[dict exists $sample low] ? $sample : [continue]}}]
    set left_out [lmap sample $samples {expr {[dict exists $sample low] ? [continue] : [dict get $sample name]}}]
    if {![llength $reached]} {
        error "no trim sample of $corner has both ends of the DAC settled"
    }
    set steps [lmap sample $reached {expr {([dict get $sample high] - [dict get $sample low]) / 31.0}}]
    set step_mv [mean $steps]
    if {$step_mv <= 0} {
        error "the DAC's reach falls with the code at $corner ([format %.4f $step_mv] mV a step)"
    }
    set low_mv [mean [lmap sample $reached {dict get $sample low}]]
    set high_mv [mean [lmap sample $reached {dict get $sample high}]]
    set vos_mv [expr {1e3 * [lindex [lsearch -inline -index 0 $block_values vos] 1]}]

    # comparator offset
    set offsets [lmap sample $samples {dict get $sample offset}]
    set offset_mv [mean $offsets]

    # lowest evaluate gain of the samples
    set lowest [lindex [lsort -real -index 1 [lmap sample $samples {list [dict get $sample name] [dict get $sample gain]}]] 0]

    set count [llength $samples]
    set reach_note "mean of (reach_high_mv - reach_low_mv) / 31 over [llength $reached] of $count trim samples"
    if {[llength $left_out]} {
        append reach_note ", without [join $left_out {, }] (an end of the DAC did not settle)"
    }

    set lines [list $header]
    lappend lines "# $corner: block parameters from [shown $model_path]"
    foreach pair $block_values {
        lassign $pair name value
        if {$name eq "vos"} {
            lappend lines "+vos=$value  # VREF - FB at code 16; the trim sweep sets its own"
        } else {
            lappend lines "+$name=$value"
        }
    }
    lappend lines \
        "+dac_step=[format %.4e [expr {1e-3 * $step_mv}]]  # $reach_note; with vos the model reaches\
            [format %+.2f [expr {$vos_mv - 16 * $step_mv}]] to [format %+.2f [expr {$vos_mv + 15 * $step_mv}]] mV at codes 0 and 31,\
            the samples [format %+.2f $low_mv] to [format %+.2f $high_mv] mV" \
        "+eval_gain=[format %.4f [dict get $follower gain]]  # follower bench at code 0 ([shown [dict get $follower log]]);\
            lowest of the $count trim samples [format %.3f [lindex $lowest 1]] ([lindex $lowest 0])" \
        "+follower_tau=[format %.4e [dict get $follower tau]]  # exponential from [format %.4f [dict get $follower start]] V\
            to [format %.4f [dict get $follower final]] V that is within 1 mV after the follower bench's\
            [format %.4f [expr {1e6 * [dict get $follower settle]}]] us; at the end of the logic's\
            [format %.0f [expr {1e9 * $az_length}]] ns az it is [format %+.1f [expr {1e3 * [dict get $follower model_left]}]] mV\
            from that level, the bench's cal_out [format %+.1f [expr {1e3 * [dict get $follower bench_left]}]] mV" \
        "+comp_vos=[format %.4e [expr {1e-3 * $offset_mv}]]  # mean of the $count trim samples' comparator offset\
            (offset_mv, sigma [format %.2f [deviation $offsets]] mV); no bench prints it without mismatch"
    return [join $lines \n]\n
}

proc corner_args::main {folder given} {
    variable root
    variable corners
    variable run [string trimright $folder /]
    set spec [file join $run newslew spec]
    set commit [commit $run $given]

    # every bench folder read here must have run on the same netlist
    set folders {}
    foreach corner $corners {
        lappend folders [file join $spec model $corner] [file join $spec follower $corner] \
            {*}[lsort [glob -nocomplain -type d [file join $spec trim ${corner}_sample_*]]]
    }
    set cells [extracted [lindex $folders 0]]
    foreach folder $folders {
        if {[extracted $folder] ne $cells} {
            error "$folder extracted [join [extracted $folder] {, }], [lindex $folders 0] [join $cells {, }]"
        }
    }
    set netlist [expr {[llength $cells] ? "extracted [join $cells {, }]" : "schematic"}]
    set command [string trim "tclsh model/corner_args.tcl $run $given"]
    set header "# Generated by `$command` from the sign-off run of commit $commit ($netlist); edit the generator, not this file"

    set texts {}
    foreach corner $corners {
        lappend texts $corner [corner_text $spec $corner $header]
    }
    file mkdir [file join $root model corners]
    foreach {corner text} $texts {
        set path [file join $root model corners $corner.args]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote model/corners/$corner.args"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh model/corner_args.tcl RUN_FOLDER \[COMMIT\]"
        exit 1
    }
    if {[catch {corner_args::main {*}[lrange [concat $::argv {{}}] 0 1]} message]} {
        puts stderr "corner_args: $message"
        exit 1
    }
}
