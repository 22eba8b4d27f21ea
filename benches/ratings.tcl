# Ratings bench: the largest voltage across every MIM and every MOS terminal pair at VIN 5.5 V,
# in each mode the analog part can be held in
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval ratings {
    variable supply 5.5

    # mode name, then the alters that set it; each mode keeps the alters before it. Regulation
    # is taken at 1 mA: at 20 mA only the pass device's Vsg grows, by less than a volt.
    variable modes {
        rail_off   {"alter vddl dc = 0" "alter vcal dc = 0" "alter vuvlo dc = 0"}
        waiting    {"alter vddl dc = $vlogic" "alter vcal dc = $vlogic" "alter vuvlo dc = $vlogic"}
        follower   {"alter vaz dc = $vlogic"}
        regulating {"alter vaz dc = 0" "alter vcal dc = 0" "alter vuvlo dc = 0"}
    }

    # gmin or source stepping may fail on the way to a true point; the transient op is no point
    variable fallback_patterns {
        {Transient op started}
        {[Ee]rror}
        {[Tt]imestep too small}
        {no such vector}
    }
}

# Deck

proc ratings::deck {header netlist top vlogic} {
    variable supply
    variable modes
    set lines [list "Newslew device voltages at VIN $supply V" \
        ".include $header" ".include $netlist" ".include $top" \
        "" \
        "Vin vin 0 $supply" \
        "Vddl vddl 0 0" \
        "Vref vref_drive 0 1.2" \
        "Rref vref_drive vref 1k" \
        "Vcal cal_drive 0 0" \
        "Rcal cal_drive cal_l 1k" \
        "Vaz az_drive 0 0" \
        "Raz az_drive az_l 1k" \
        "Vuvlo uvlo_drive 0 0" \
        "Ruvlo uvlo_drive uvlo_en 1k" \
        "Vtrim4 trim4_drive 0 0" \
        "Rtrim4 trim4_drive trim4 1k"]
    foreach k {3 2 1 0} {
        lappend lines "Rtrim$k 0 trim$k 1k"
    }
    lappend lines \
        "Rclk 0 comp_clk 1k" \
        "Rload vout 0 1.8k" \
        "Cload vout 0 100p" \
        "xdut vin 0 vout vref vddl fb fb trim4 trim3 trim2 trim1 trim0 cal_l az_l uvlo_en comp_clk comp vin_ok newslew_analog" \
        "" ".control" "set num_threads=1" "listing expand"
    foreach {mode alters} $modes {
        foreach alter $alters {
            lappend lines [string map [list {$vlogic} $vlogic] $alter]
        }
        if {$mode eq "waiting"} {
            lappend lines "alter vtrim4 dc = $vlogic"
        }
        lappend lines "op" "echo @mode $mode" "print all" "destroy"
    }
    lappend lines "echo @done" ".endc" ".end"
    return [join $lines \n]\n
}

# Log reading

# Devices from ngspice's expanded listing: MOS as {d g s b}, capacitors as {a b}. MIMs are the
# capacitors inside an instance whose model is a MIM in the netlists.
proc ratings::devices {listing mims} {
    set mos [dict create]
    set caps [dict create]
    foreach line [split $listing \n] {
        if {[regexp {^\s*\d+\s*:\s*m\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> name d g s b]} {
            dict set mos $name [list $d $g $s $b]
        } elseif {[regexp {^\s*\d+\s*:\s*c\.(\S+)\.c1\s+(\S+)\s+(\S+)\s} $line -> parent a b]} {
            set instance [string tolower [lindex [split $parent .] end]]
            if {$instance in $mims} {
                dict set caps $parent [list $a $b]
            }
        }
    }
    if {[dict size $mos] == 0} {
        error "the listing holds no MOS device"
    }
    return [list $mos $caps]
}

# Instance names whose model is a MIM, from netlist text
proc ratings::mim_instances {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(x\S+)\s.*\ssky130_fd_pr__cap_mim_m3_[12](\s|$)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return [lsort -unique $names]
}

# Node voltages of each mode, from "@mode NAME" lines followed by "node = value" lines
proc ratings::node_voltages {log} {
    set voltages [dict create]
    set mode {}
    foreach line [split $log \n] {
        if {[regexp {^@mode (\S+)} $line -> mode]} {
            dict set voltages $mode [dict create]
        } elseif {$mode ne {} && [regexp {^(\S+) = (\S+)$} $line -> node value]} {
            if {![string match {*#branch} $node] && ![string match {*#*} $node]} {
                if {![measure::is_number $value]} {
                    error "node $node in mode $mode is not a number: \"$value\""
                }
                dict set voltages $mode [string tolower $node] $value
            }
        }
    }
    return $voltages
}

proc ratings::voltage {table node} {
    set node [string tolower $node]
    if {$node eq "0" || $node eq "gnd"} {
        return 0.0
    }
    if {![dict exists $table $node]} {
        error "no voltage for node $node"
    }
    return [dict get $table $node]
}

# Largest magnitudes over every mode: {figure value device mode}
proc ratings::worst {devices voltages} {
    lassign $devices mos caps
    set result [dict create mim {0 {} {}} gate {0 {} {}} drain {0 {} {}} body {0 {} {}}]
    dict for {mode table} $voltages {
        dict for {name nodes} $mos {
            lassign [lmap node $nodes {voltage $table $node}] d g s b
            set checks [list \
                gate [expr {max(abs($g - $s), abs($g - $d), abs($g - $b))}] \
                drain [expr {abs($d - $s)}] \
                body [expr {max(abs($s - $b), abs($d - $b))}]]
            foreach {kind value} $checks {
                if {$value > [lindex [dict get $result $kind] 0]} {
                    dict set result $kind [list $value $name $mode]
                }
            }
        }
        dict for {name nodes} $caps {
            lassign [lmap node $nodes {voltage $table $node}] a b
            set value [expr {abs($a - $b)}]
            if {$value > [lindex [dict get $result mim] 0]} {
                dict set result mim [list $value $name $mode]
            }
            if {![dict exists $result each $name] || $value > [lindex [dict get $result each $name] 0]} {
                dict set result each $name [list $value $mode]
            }
        }
    }
    return $result
}

proc ratings::check_log {log} {
    variable fallback_patterns
    foreach pattern $fallback_patterns {
        if {[regexp -line -- "^.*$pattern.*$" $log line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {![regexp -line {^@done} $log]} {
        error "control block did not finish"
    }
}

proc ratings::main {} {
    variable modes
    set folder [measure::setting SIGNOFF_DIR]
    set header [measure::setting SIGNOFF_HEADER]
    set netlist [measure::setting SIGNOFF_NETLIST]
    set vlogic [measure::setting SIGNOFF_VLOGIC]
    measure::check_number SIGNOFF_VLOGIC $vlogic
    set top [file normalize spice/newslew.spice]

    set text {}
    foreach path [list $netlist $top] {
        set channel [open $path r]
        append text [read $channel] \n
        close $channel
    }
    set mims [mim_instances $text]
    if {![llength $mims]} {
        error "no MIM instance found in the netlists"
    }

    lassign [measure::simulate $folder ratings [deck $header $netlist $top $vlogic]] output notes
    check_log "$output\n$notes"

    set devices [devices $output $mims]
    set voltages [node_voltages $output]
    if {[lsort [dict keys $voltages]] ne [lsort [dict keys $modes]]} {
        error "modes printed: [dict keys $voltages], expected: [dict keys $modes]"
    }
    set result [worst $devices $voltages]
    puts "mim_count = [dict size [lindex $devices 1]]"
    dict for {name entry} [dict get $result each] {
        lassign $entry value mode
        puts "mim $name: [format %.3f $value] V in $mode"
    }
    foreach {kind figure} {mim mim_max_v gate gate_max_v drain drain_max_v body body_max_v} {
        lassign [dict get $result $kind] value name mode
        puts "$figure = [format %.3f $value]"
        puts "worst $kind: $name in $mode"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ratings::main message]} {
        puts stderr "ratings: $message"
        exit 1
    }
}
