# Whole circuit under mismatch: the logic's final trim code against a DC search in the same sample
set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder lib measure.tcl]
source [file join $bench_folder trim.tcl]
source [file join $bench_folder system_post.tcl]

namespace eval system_mismatch {
    variable codes 32

    # The code is read this long after ready rises, and must equal the code at the end.
    variable final_delay 0.5e-6

    # The follower offset of the start-up is read this long before az falls, ahead of the
    # switch's charge injection.
    variable before_fall 10e-9

    # cells whose devices are compared between the two sessions to show one draw
    variable draw_cells {error_amp comparator}
}

# Netlist pieces

# Lines of a netlist with continuation lines joined
proc system_mismatch::joined_lines {text} {
    return [split [string map [list "\n+" " "] $text] \n]
}

# The include lines of a deck, each as its file's last name, and the text without them
proc system_mismatch::split_includes {text} {
    set names {}
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend names [file tail $path]
        } else {
            lappend kept $line
        }
    }
    return [list $names [join $kept \n]]
}

# The logic wrapper with its Icarus build at the given path
proc system_mismatch::cosim_logic {text vvp} {
    set count [regsub -all {sim_args=\["[^"]*"\]} $text "sim_args=\[\"$vvp\"\]" text]
    if {$count != 1} {
        error "expected one sim_args in the logic wrapper, found $count"
    }
    return $text
}

# The logic wrapper with its code-model devices replaced by sources on the inputs of the
# output buffers, one per output, named vheld_<output>. The buffers stay in place and in
# order, so that every device draws the mismatch of the co-simulated start-up. Returns the
# wrapper and its outputs.
proc system_mismatch::held_logic {text} {
    set lines [joined_lines $text]
    set bridges {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s+dac_bridge\y} $line -> model]} {
            lappend bridges [string tolower $model]
        }
    }
    set outputs {}
    set kept {}
    foreach line $lines {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {[string match a* $first]} {
            set fields [regexp -all -inline {[^\s\[\]]+} $line]
            if {[string tolower [lindex $fields end]] in $bridges} {
                if {![regexp {\[([^\]]*)\]\s*\[([^\]]*)\]} $line -> digital analog]
                    || [llength $digital] != [llength $analog]} {
                    error "the output bridge of the logic wrapper is not two equal vectors: $line"
                }
                foreach from $digital to $analog {
                    lappend outputs [regsub {_d$} $from {}] $to
                }
            }
        } elseif {$first ne ".model"} {
            lappend kept $line
        }
    }
    if {$outputs eq {}} {
        error "the logic wrapper has no dac_bridge on its outputs"
    }
    set end [lsearch -regexp $kept {^\s*\.ends}]
    if {$end < 0} {
        error "the logic wrapper has no .ends"
    }
    set sources {}
    foreach {name node} $outputs {
        lappend sources "vheld_$name $node vss dc 0"
    }
    return [list [join [linsert $kept $end {*}$sources] \n] [dict keys $outputs]]
}

# Paths of the MOS devices directly inside each cell of draw_cells, for every instance of the
# cell in newslew_analog, as ngspice names them under xdut.xan
proc system_mismatch::draw_devices {netlist top} {
    variable draw_cells
    set devices {}
    set instances {}
    set inside {}
    foreach line [joined_lines $top] {
        set fields [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $fields 0]] {
            {^\.subckt$} {set inside [lindex $fields 1]}
            {^\.ends$} {set inside {}}
            {^x} {
                if {$inside eq "newslew_analog" && [lindex $fields end] in $draw_cells} {
                    dict lappend instances [lindex $fields end] [string tolower [lindex $fields 0]]
                }
            }
        }
    }
    # ngspice keeps the first definition of a subcircuit
    set members {}
    set defined {}
    set inside {}
    foreach line [joined_lines $netlist] {
        set fields [regexp -all -inline {\S+} [lindex [split $line {$;}] 0]]
        switch -regexp -- [string tolower [lindex $fields 0]] {
            {^\.subckt$} {
                set inside [lindex $fields 1]
                if {$inside in $defined} {
                    set inside {}
                }
                lappend defined $inside
            }
            {^\.ends$} {set inside {}}
            {^x} {
                if {$inside ni $draw_cells} {
                    continue
                }
                set model [lindex [lsearch -all -inline -not $fields *=*] end]
                if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
                    dict lappend members $inside [list [string tolower [lindex $fields 0]] $model]
                }
            }
        }
    }
    foreach cell $draw_cells {
        if {![dict exists $instances $cell]} {
            error "no instance of $cell in newslew_analog"
        }
        if {![dict exists $members $cell]} {
            error "no MOS device in $cell"
        }
        foreach instance [dict get $instances $cell] {
            foreach member [dict get $members $cell] {
                lassign $member name model
                lappend devices "xan.$instance.$name.m$model"
            }
        }
    }
    return $devices
}

# Control lines that print the threshold shift of each device as "@ draw = device value"
proc system_mismatch::draw_lines {devices} {
    set lines {}
    foreach device $devices {
        lappend lines "let draw = @m.xdut.$device\[delvto\]" "echo @ draw = $device \$&draw"
    }
    return $lines
}

# Decks

# The start-up deck of the system bench, with every include written out and the draw printed
# after its transient; the follower's nodes go to a second file
proc system_mismatch::startup_deck {header netlist system dut top logic devices} {
    lassign [split_includes $system] names body
    if {$names ne {system_dut.spice}} {
        error "the system deck includes [join $names {, }], expected system_dut.spice alone"
    }
    lassign [split_includes $dut] names dut_body
    if {[lsort $names] ne {newslew.spice sar_control.spice}} {
        error "the system netlist includes [join $names {, }], expected newslew.spice and sar_control.spice"
    }
    set body [split $body \n]
    set end [lsearch -regexp $body {^\.endc\s*$}]
    if {$end < 0} {
        error "the system deck has no .endc"
    }
    set added [list "wrdata follower.dat v(xdut.az) v(xdut.xan.cal_out) v(xdut.xan.cmp_ref)" \
        {*}[draw_lines $devices] "echo @ done = 1"]
    set body [linsert $body $end {*}$added]
    return [join [list \
        "Newslew whole circuit under mismatch: start-up with the logic" \
        ".include $header" \
        ".include $netlist" \
        $top $logic $dut_body {*}[lrange $body 1 end]] \n]\n
}

# The DC search: the logic held in the follower phase (cal, az and uvlo_en high, no strobe)
# at each code in turn, one operating point a code. VIN sits at vdd, because the start-up's
# ramp ends before the first trial.
proc system_mismatch::search_deck {header netlist dut top held outputs vlogic devices} {
    variable codes
    lassign [split_includes $dut] names dut_body
    set lines [list "Newslew whole circuit under mismatch: DC trim search in the follower phase" \
        ".include $header" \
        ".include $netlist" \
        $top $held $dut_body \
        "" \
        "vlogic vlsrc 0 {vlogic}" \
        "rlogic vlsrc vddl 1" \
        "vsrc vsrc 0 {vdd}" \
        "rsrc vsrc vin 0.5" \
        "" ".control" "set num_threads=1"]
    set levels {cal 1 az 1 uvlo_en 1 comp_clk 0 ready 0}
    foreach name $outputs {
        if {[dict exists $levels $name]} {
            lappend lines "alter @v.xdut.xlogic.vheld_$name\[dc\] = [expr {[dict get $levels $name] ? $vlogic : 0}]"
        } elseif {![regexp {^trim[0-4]$} $name]} {
            error "the logic output $name has no level in the follower phase"
        }
    }
    for {set code 0} {$code < $codes} {incr code} {
        foreach k {4 3 2 1 0} {
            lappend lines "alter @v.xdut.xlogic.vheld_trim$k\[dc\] = [expr {($code >> $k) & 1 ? $vlogic : 0}]"
        }
        lappend lines "op" \
            "let follower = v(xdut.xan.cal_out) - v(xdut.xan.cmp_ref)" \
            "echo @ follower = $code \$&follower" \
            "let level_cal = v(xdut.xan.cal)" \
            "let level_az = v(xdut.xan.az)" \
            "let level_vin = v(vin)" \
            "echo @ levels = $code \$&level_cal \$&level_az \$&level_vin"
        set bits {}
        foreach k {4 3 2 1 0} {
            lappend lines "let bit$k = v(xdut.trim$k)"
            lappend bits "\$&bit$k"
        }
        lappend lines "echo @ bits = $code [join $bits]"
        if {$code == 0} {
            lappend lines {*}[draw_lines $devices]
        }
        lappend lines "destroy"
    }
    lappend lines "echo @ done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# Reading the search

# Follower output less the comparator's reference at each code, in code order
proc system_mismatch::follower_by_code {values} {
    variable codes
    set found {}
    foreach row [trim::rows $values follower 2] {
        lassign $row code offset
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "follower printed for code $code, outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $found $code]} {
            error "follower printed twice for code $code"
        }
        dict set found $code $offset
    }
    set offsets {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $found $code]} {
            error "no follower value for code $code"
        }
        lappend offsets [dict get $found $code]
    }
    return $offsets
}

# Every point in the follower phase with the code's bits on the DAC
proc system_mismatch::check_points {values vlogic} {
    foreach row [trim::rows $values levels 4] {
        lassign $row code cal az vin
        foreach name {cal az} value [list $cal $az] {
            if {$value < 0.8 * $vin} {
                error "$name is at $value V with VIN at $vin V at code $code, expected high"
            }
        }
    }
    foreach row [trim::rows $values bits 6] {
        set code [lindex $row 0]
        foreach k {4 3 2 1 0} level [lrange $row 1 end] {
            if {(($code >> $k) & 1) != ($level > $vlogic / 2.0)} {
                error "trim$k is at $level V at code $code"
            }
        }
    }
}

# The code that the SAR search would find with a perfect comparator. The logic clears a
# trial's bit when the comparator decides high, that is when the follower's output lies
# above the comparator's reference, so a bit stays where the value is at or below zero.
proc system_mismatch::sar_code {offsets} {
    variable codes
    if {[llength $offsets] != $codes} {
        error "[llength $offsets] follower values, expected $codes"
    }
    set code 0
    for {set weight [expr {$codes / 2}]} {$weight >= 1} {set weight [expr {$weight / 2}]} {
        set trial [expr {$code + $weight}]
        if {[lindex $offsets $trial] <= 0} {
            set code $trial
        }
    }
    return $code
}

# The code whose follower output lies nearest the reference; the lower code on a tie
proc system_mismatch::nearest_code {offsets} {
    set best 0
    set index 0
    foreach offset $offsets {
        if {abs($offset) < abs([lindex $offsets $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

# The draw

# Threshold shift of each device, from "device value" rows
proc system_mismatch::draw {values} {
    if {![dict exists $values draw]} {
        error "ngspice printed no draw"
    }
    set draw {}
    foreach row [dict get $values draw] {
        lassign $row device value
        if {[llength $row] != 2 || ![measure::is_number $value]} {
            error "draw is garbled: \"$row\""
        }
        if {[dict exists $draw $device]} {
            error "draw printed twice for $device"
        }
        dict set draw $device $value
    }
    return $draw
}

# Number of devices compared; an error unless both sessions drew the same shift for every one
proc system_mismatch::same_draw {startup search} {
    if {[dict size $startup] == 0} {
        error "the start-up printed no draw"
    }
    if {[lsort [dict keys $startup]] ne [lsort [dict keys $search]]} {
        error "the two sessions printed the draw of different devices"
    }
    dict for {device value} $startup {
        if {$value != [dict get $search $device]} {
            error "$device has a threshold shift of $value V in the start-up and [dict get $search $device] V in the search: the draws differ"
        }
    }
    return [dict size $startup]
}

# Reading the start-up

# The logic's final code: the code at the end of the run, which must not have moved since
# final_delay after ready. Returns it with the figures of the system bench.
proc system_mismatch::logic_code {times waves} {
    variable final_delay
    set figures [system_post::figures $times $waves]
    set code [dict get $figures code]
    set start [measure::crossing $times [dict get $waves vsrc] [expr {2.3 - 1e-5}] rise]
    set ready [expr {$start + 1e-6 * [dict get $figures trim_final_us]}]
    set bits [lmap name {trim4 trim3 trim2 trim1 trim0} {dict get $waves $name}]
    set early [measure::code_from_bits $times $bits [expr {$ready + $final_delay}] [lindex [dict get $waves vddl] end]]
    if {$early != $code} {
        error "the trim code moved from $early to $code after ready"
    }
    return [list $code $figures]
}

# Follower output less the comparator's reference at the end of the first follower phase
# after from, where the code is mid-scale
proc system_mismatch::startup_follower {times az cal_out reference vlogic from} {
    variable before_fall
    set rise [measure::crossing $times $az [expr {$vlogic / 2.0}] rise $from]
    set fall [measure::crossing $times $az [expr {$vlogic / 2.0}] fall $rise]
    set at [expr {$fall - $before_fall}]
    return [expr {[measure::value_at $times $cal_out $at] - [measure::value_at $times $reference $at]}]
}

# Session

# A log with an error or a transient op gives no figure
proc system_mismatch::checked_values {name text notes} {
    trim::check_log "$text\n$notes"
    if {[trim::transient_ops "$text\n$notes"]} {
        error "$name: an operating point fell back to the transient op"
    }
    set values [trim::results $text]
    if {[trim::single $values done] != 1} {
        error "$name deck did not finish"
    }
    return $values
}

proc system_mismatch::main {} {
    set folder [file normalize [measure::setting SIGNOFF_DIR]]
    set header [measure::setting SIGNOFF_HEADER]
    set netlist [measure::setting SIGNOFF_NETLIST]
    set vlogic [measure::setting SIGNOFF_VLOGIC]
    measure::check_number SIGNOFF_VLOGIC $vlogic
    set root [pwd]
    set vvp [file join $root build rtl sar_control.vvp]
    foreach path [list $header $netlist $vvp] {
        if {![file exists $path]} {
            error "$path does not exist"
        }
    }

    set system [measure::read_text benches/system.sp]
    set dut [measure::read_text benches/lib/system_dut.spice]
    set top [measure::read_text spice/newslew.spice]
    set logic [measure::read_text spice/sar_control.spice]
    set devices [draw_devices [measure::read_text $netlist] $top]

    # ngspice lowers the case of the path in sim_args, so the build is linked into the
    # sample's folder and the start-up runs there
    set link [file join $folder sar_control.vvp]
    file delete $link
    file link -symbolic $link $vvp
    cd $folder
    set status [catch {measure::simulate $folder startup \
        [startup_deck $header $netlist $system $dut $top [cosim_logic $logic ./sar_control.vvp] $devices]} result]
    cd $root
    if {$status} {
        error $result
    }
    lassign $result text notes
    set startup [checked_values startup $text $notes]

    lassign [held_logic $logic] held outputs
    lassign [measure::simulate $folder search [search_deck $header $netlist $dut $top $held $outputs $vlogic $devices]] text notes
    set search [checked_values search $text $notes]

    set run [system_post::read_run [file join $folder system.dat]]
    set data [measure::read_wrdata [file join $folder follower.dat] 3]
    set follower [list [dict get $data time] {*}[dict get $data values]]
    foreach line [printed [figures $startup $search $run $follower $vlogic]] {
        puts $line
    }
}

# Figures of one sample. startup and search are the values that the two sessions printed,
# run is the start-up's times and waves as system_post reads them, and follower holds the
# times, az, cal_out and the comparator's reference of the start-up.
proc system_mismatch::figures {startup search run follower vlogic} {
    check_points $search $vlogic
    set offsets [follower_by_code $search]
    set count [same_draw [draw $startup] [draw $search]]

    lassign $run times waves
    lassign [logic_code $times $waves] code_logic system
    set start [measure::crossing $times [dict get $waves vsrc] [expr {2.3 - 1e-5}] rise]
    set startup_16 [startup_follower {*}$follower $vlogic $start]

    set code_dc [sar_code $offsets]
    set result [list \
        code_logic $code_logic \
        code_dc $code_dc \
        code_distance [expr {abs($code_logic - $code_dc)}] \
        code_nearest [nearest_code $offsets] \
        follower_16_mv [format %.3f [expr {1000 * [lindex $offsets 16]}]] \
        follower_16_startup_mv [format %.3f [expr {1000 * $startup_16}]] \
        draw_devices $count \
        trim_final_us [dict get $system trim_final_us] \
        vout_error_mv [dict get $system vout_error_mv]]
    return [list $result $offsets]
}

# The follower's output at every code, then the figures
proc system_mismatch::printed {figures} {
    lassign $figures result offsets
    set lines {}
    set code 0
    foreach offset $offsets {
        lappend lines [format "follower at code %2d: %+.3f mV" $code [expr {1000 * $offset}]]
        incr code
    }
    foreach {name value} $result {
        lappend lines "$name = $value"
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch system_mismatch::main message]} {
        puts stderr "system_mismatch: $message"
        exit 1
    }
}
