# Trim record: the model's SAR search over a sweep of offsets at each corner's parameters, written to doc/trim_record.md
#
#   tclsh model/trim_record.tcl WORK_FOLDER RECORD [JOBS [OFFSETS]]

namespace eval trim_record {
    variable corners {tt slow fast}
    variable count 1200
    variable sources {model/newslew.sv rtl/sar_control.sv rtl/clock_gate.sv tb/trim_sweep_tb.sv}
    variable largest_listed 20
}

# Plusargs of a corner, one a line in model/corners/CORNER.args ('#' starts a comment).
# Returns the plusargs and where they came from.
proc trim_record::parameters {corner} {
    set path [file join model corners $corner.args]
    if {![file exists $path]} {
        return [list {} "model defaults ($path does not exist)"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set plusargs {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {![regexp {^\+\w+=\S+$} $line]} {
            error "$path: \"$line\" is not a plusarg"
        }
        lappend plusargs $line
    }
    return [list $plusargs $path]
}

# Offset lines of a sweep, checked against the numbers it was asked for
proc trim_record::parse {text first last} {
    set results {}
    foreach line [split $text \n] {
        if {[regexp {^offset (\d+) (\S+) code (\d+) ideal (\d+) residual (\S+)$} $line -> index offset code ideal residual]} {
            lappend results [list $index $offset $code $ideal $residual]
        } elseif {[regexp {^offset (\d+) (\S+) no_ready$} $line -> index offset]} {
            lappend results [list $index $offset {} {} {}]
        } elseif {[string match "offset *" $line]} {
            error "garbled sweep line: \"$line\""
        }
    }
    set indices [lmap result $results {lindex $result 0}]
    set expected {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend expected $k
    }
    if {$indices ne $expected} {
        error "the sweep printed offsets [lindex $indices 0] to [lindex $indices end]\
            ([llength $indices] lines), expected $first to $last"
    }
    if {![regexp -line "^offsets = [expr {$last - $first + 1}]\$" $text]} {
        error "the sweep did not finish"
    }
    foreach result $results {
        foreach value [lrange $result 1 end] {
            if {$value ne {} && ![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
                error "garbled value \"$value\" in the sweep"
            }
        }
    }
    return $results
}

# One sweep split into jobs processes; returns the offset records and the parameter line
proc trim_record::sweep {folder name plusargs jobs} {
    variable count
    set vvp [file join $folder sweep.vvp]
    set pipes {}
    for {set job 0} {$job < $jobs} {incr job} {
        set first [expr {$job * $count / $jobs}]
        set last [expr {($job + 1) * $count / $jobs - 1}]
        set log [file join $folder $name.$job.log]
        set pipe [open "|vvp -n $vvp $plusargs +sweep_count=$count +sweep_first=$first +sweep_last=$last 2>@1" r]
        lappend pipes [list $pipe $first $last $log]
    }

    set results {}
    set settings {}
    foreach entry $pipes {
        lassign $entry pipe first last log
        set text [read $pipe]
        set channel [open $log w]
        puts -nonewline $channel $text
        close $channel
        if {[catch {close $pipe} message]} {
            error "vvp failed for $name ($message), see $log"
        }
        lappend results {*}[parse $text $first $last]
        regexp -line {^parameters (.*)$} $text -> settings
    }
    return [list $results $settings]
}

# First line of a corner's file when it is a comment, which names the command that wrote it
proc trim_record::provenance {path} {
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set line [gets $channel]
    close $channel
    if {![regexp {^#\s*(.*\S)} $line -> text]} {
        return {}
    }
    return $text
}

# Commit of the tree and the files that make the record which differ from it
proc trim_record::tree {} {
    variable sources
    set paths [list {*}$sources model/trim_record.tcl model/corners]
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "a tree outside a git checkout"
    }
    set changed [lmap line [split [exec git status --porcelain --untracked-files=all -- {*}$paths] \n] {
        string range $line 3 end
    }]
    if {![llength $changed]} {
        return "the tree at commit $commit"
    }
    return "the tree at commit $commit with local changes to [join $changed {, }]"
}

proc trim_record::main {folder record jobs} {
    variable corners
    variable count
    variable sources

    # the tree as it is compiled, because other files may change while the sweeps run
    set tree [tree]
    file mkdir $folder
    set vvp [file join $folder sweep.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed:\n$message"
    }

    # a section per corner; corners with equal parameters share one sweep
    set sweeps [dict create]
    set sections {}
    set origins {}
    foreach corner $corners {
        lassign [parameters $corner] plusargs source
        if {![dict exists $sweeps $plusargs]} {
            puts "sweep $corner: $count offsets in $jobs processes"
            dict set sweeps $plusargs [sweep $folder $corner $plusargs $jobs]
        }
        lassign [dict get $sweeps $plusargs] results settings
        lappend sections [list $corner $source $plusargs $results $settings]
        lappend origins [list $corner $source [provenance $source]]
    }

    set text [format_record $sections $origins $tree]
    set channel [open $record w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $record"
}

# Markdown of the record
proc trim_record::format_record {sections origins tree} {
    variable count
    variable largest_listed
    set out {}
    lappend out "# Trim record" ""
    lappend out "This file is generated by `make trim-record` (`model/trim_record.tcl`); edit the generator, not the file." ""
    lappend out "The record runs the trim search of the real-number model (`model/newslew.sv` around\
        `rtl/sar_control.sv`) over $count amplifier offsets spread evenly over 1.5 times the\
        DAC's reach on either side of mid-scale. Each offset is a complete start-up from the\
        power-on reset at VIN 3.3 V with a 1 ns step (`tb/trim_sweep_tb.sv`). The ideal code\
        is the highest code whose offset, grown by the evaluate gain, does not trip the\
        comparator, so an offset beyond the reach has 0 or 31 as its ideal code. The output\
        error is the residual offset at the final code times the divider ratio, computed from\
        the code and not from a simulated regulation." ""
    lappend out "Every figure below comes from the model, run by Icarus on $tree. Each corner\
        runs at the plusargs of its own file, which the table names with the run they were taken from." ""
    lappend out "| corner | parameters | made by |" "| --- | --- | --- |"
    foreach entry $origins {
        lassign $entry corner source made
        lappend out "| $corner | $source | [expr {$made eq {} ? {not recorded} : $made}] |"
    }
    lappend out ""

    foreach section $sections {
        lassign $section corner source plusargs results settings
        lappend out "## $corner" ""
        set figures [join [lmap {name value} $settings {format "%s %s" $name $value}] {, }]
        lappend out "Parameters from [expr {$plusargs eq {} ? {the model's defaults} : $source}], as the sweep read them: $figures." ""
        foreach name {dac_step eval_gain comp_vos ratio} {
            if {![regexp "(?:^| )$name (\\S+)" $settings -> value] || ![string is double -strict $value]} {
                error "the sweep printed no $name"
            }
            set $name $value
        }
        set step [expr {$dac_step * 1e3}]

        # code error distribution
        set errors [dict create]
        set failures {}
        set no_ready 0
        set inside_worst 0.0
        set ends [dict create]
        foreach result $results {
            lassign $result index offset code ideal residual
            if {$code eq {}} {
                incr no_ready
                lappend failures "| [format %+.3f $offset] | no ready within 80 cycles | |"
                continue
            }
            dict incr errors [expr {$code - $ideal}]
            if {$code != $ideal} {
                lappend failures "| [format %+.3f $offset] | $code | $ideal |"
            }
            set output [expr {abs($ratio * $residual)}]
            if {$ideal > 0 && $ideal < 31} {
                set inside_worst [expr {max($inside_worst, $output)}]
                continue
            }

            # An end is inside the reach while the search could still null the offset there:
            # code 0 passes the comparator, or code 31 plus one step would trip it.
            set null [expr {$offset + ($ideal - 16) * $step}]
            if {$ideal == 0} {
                set side "code 0"
                set inside [expr {$eval_gain * $null <= $comp_vos * 1e3}]
            } else {
                set side "code 31"
                set inside [expr {$eval_gain * ($null + $step) > $comp_vos * 1e3}]
            }
            set where [expr {$inside ? "inside the reach" : "beyond the reach"}]
            set key [list $side $where]
            if {![dict exists $ends $key]} {
                dict set ends $key [list 0 0 0.0 {} {}]
            }
            lassign [dict get $ends $key] total right worst low high
            incr total
            if {$code == $ideal} {
                incr right
            }
            set worst [expr {max($worst, $output)}]
            set low [expr {$low eq {} ? $offset : min($low, $offset)}]
            set high [expr {$high eq {} ? $offset : max($high, $offset)}]
            dict set ends $key [list $total $right $worst $low $high]
        }

        set exact [expr {[dict exists $errors 0] ? [dict get $errors 0] : 0}]
        set missed [expr {[llength $failures] - $no_ready}]
        lappend out "Of [llength $results] offsets, $exact ended on the ideal code, $missed on another\
            code and $no_ready with no ready. Inside the reach the largest output error is\
            [format %.2f $inside_worst] mV, against [format %.2f [expr {$ratio * $step}]] mV for\
            one step of the DAC." ""

        lappend out "| code less ideal | offsets |" "| --- | --- |"
        foreach error [lsort -integer [dict keys $errors]] {
            lappend out "| [format %+d $error] | [dict get $errors $error] |"
        }
        lappend out ""

        lappend out "### End codes" ""
        lappend out "| ideal code | offset | offset range (mV) | count | on the ideal code | largest output error (mV) |"
        lappend out "| --- | --- | --- | --- | --- | --- |"
        foreach key [lsort -index 0 [lsort -index 1 -decreasing [dict keys $ends]]] {
            lassign $key side where
            lassign [dict get $ends $key] total right worst low high
            lappend out "| $side | $where | [format %+.2f $low] to [format %+.2f $high] | $total | $right | [format %.2f $worst] |"
        }
        lappend out ""

        lappend out "### Failures" ""
        if {![llength $failures]} {
            lappend out "None: every offset reached ready on its ideal code." ""
        } else {
            lappend out "| offset (mV) | code | ideal |" "| --- | --- | --- |"
            lappend out {*}[lrange $failures 0 [expr {$largest_listed - 1}]]
            if {[llength $failures] > $largest_listed} {
                lappend out "" "[expr {[llength $failures] - $largest_listed}] more are in the sweep's logs."
            }
            lappend out ""
        }
    }
    return [join $out \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || [llength $::argv] > 4} {
        puts stderr "usage: tclsh model/trim_record.tcl WORK_FOLDER RECORD \[JOBS \[OFFSETS\]\]"
        exit 1
    }
    lassign $::argv folder record jobs offsets
    if {$jobs eq {}} {
        set jobs 2
    }
    if {$offsets ne {}} {
        set trim_record::count $offsets
    }
    if {![string is integer -strict $jobs] || $jobs < 1
        || ![string is integer -strict $trim_record::count] || $trim_record::count < $jobs + 1} {
        puts stderr "trim_record: JOBS and OFFSETS must be counts, with more offsets than jobs"
        exit 1
    }
    if {[catch {trim_record::main $folder $record $jobs} message]} {
        puts stderr "trim_record: $message"
        exit 1
    }
}
