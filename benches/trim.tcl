# Trim command bench: comparator offset, evaluate gain, DC trim search and trimmed regulation
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval trim {
    # comparator bisection: span of inp - inn and number of steps
    variable span 0.08
    variable steps 12

    # cal_out as the comparator sees it while evaluating: the amplifier's output resistance
    # and the 0.29 pF of XCCAL, follower_load let go
    variable source_resistance 1e6

    # follower offset aimed at for the evaluate-gain run, and the range in
    # which the gain is a small-signal figure
    variable gain_offset 0.005
    variable least_offset 0.0002
    variable most_offset 0.02
    variable most_swing 0.5

    variable supplies {2.3 3.3 5.5}

    # the mid-scale point of two power-ups in one session, which must share the draw
    variable repeat_tolerance 20e-6

    # On a slow VIN ramp the search runs right after the UVLO trip, so it is done at the lowest
    # trip (2.2 V less 3 sigma of comparator offset and divider mismatch) at every corner.
    variable search_supply 2.15
    # 1 mA at 1.8 V as a resistor, in calibration as in regulation
    variable load 1800
    variable target 1.8
    variable vref 1.2

    # Settling of each point: time after the change, the window over which the drift is
    # read, the largest drift, and how many more windows it may take (s, s, V). A start-up
    # adds its time to the first regulating point, and a VIN ramp its own length.
    variable calibration_settle {1.5e-6 0.5e-6 20e-6 10}
    variable regulation_settle {6e-6 2e-6 50e-6 8}
    variable startup_settle {14e-6}
    variable reach_settle {5e-6 1e-6 0.2e-3 0}

    # Power-up from VIN 0 V: ramp, then the settling of the first point. The trim DAC's
    # reference took about 35 us with its gates on ib_dac, and 140 us at tt with its gate
    # line driven from vddl.
    variable power_up {4e-6 45e-6 5e-6 20e-6 30}

    # VIN moves between supplies at 0.5 V/us, the 10 us start-up ramp at the fast corner.
    # Over nine samples the errors moved by at most 26 uV from 0.25 V/us, but at 1 V/us
    # the step from 2.3 to 3.3 V latched the dynamic biaser on (tt, seed 1).
    variable vin_slew 0.5e6

    # largest time step: the evaluate gain is within 0.1% of a 5 ns run at reltol 1e-5
    variable time_step 50n

    # lines of the ngspice log that void a run
    variable failures {
        {^\s*Error}
        {[Ee]rror:}
        {no such vector}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {iteration limit reached}
        {doAnalyses}
        {[Uu]nknown subckt}
    }
}

# Netlist of the calibration path and the regulating loop

# newslew_analog without the UVLO divider and the UVLO comparator, renamed trim_analog.
# The trim comparator goes first: the draw follows the order of the devices, so it gets
# the same mismatch as the lone comparator of the comparator deck. Ports that no kept
# instance uses are dropped. Returns the subcircuit and its ports.
proc trim::analog_netlist {text} {
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        lappend lines $line
    }
    set start [lsearch -regexp $lines {^\s*\.subckt\s+newslew_analog\s}]
    if {$start < 0} {
        error "no newslew_analog subcircuit in the top level"
    }
    set end [lsearch -start $start -regexp $lines {^\s*\.ends}]
    if {$end < 0} {
        error "newslew_analog has no .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]

    set comparators {}
    set kept {}
    foreach line [lrange $lines $start+1 $end-1] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        switch -- [lindex $fields end] {
            uvlo_divider {}
            comparator {
                if {[lindex $fields 1] eq "cal_out"} {
                    lappend comparators $fields
                }
            }
            default {
                lappend kept $fields
            }
        }
    }
    if {[llength $comparators] != 1} {
        error "expected one comparator on cal_out in newslew_analog, found [llength $comparators]"
    }
    set kept [linsert $kept 0 [lindex $comparators 0]]

    set used {}
    foreach fields $kept {
        foreach node [lrange $fields 1 end-1] {
            dict set used $node 1
        }
    }
    set kept_ports [lmap port $ports {expr {[dict exists $used $port] ? $port : [continue]}}]

    set body [list ".subckt trim_analog [join $kept_ports]"]
    foreach fields $kept {
        lappend body [join $fields]
    }
    lappend body ".ends trim_analog"
    return [list [join $body \n]\n $kept_ports]
}

# Instance line of trim_analog: every port on the node of its own name, but vss on ground
# and both feedback inputs on fb
proc trim::instance {ports} {
    set nodes [lmap port $ports {
        switch -- $port {
            vss {format 0}
            fb_in {format fb}
            default {set port}
        }
    }]
    return "xdut [join $nodes] trim_analog"
}

# The trim comparator's reference node in newslew_analog, and the lines of the input
# switch that connect it to VREF, with vss on ground and comments dropped
proc trim::comparator_reference {top switch} {
    set comparator [lindex [split [lindex [analog_netlist $top] 0] \n] 1]
    set reference [lindex $comparator 2]
    if {$reference eq "vref"} {
        return [list vref {}]
    }
    set lines {}
    foreach line [split [string map [list "\n+" " "] $switch] \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[string match -nocase x* $line] && $reference in [lrange $line 1 end-1]} {
            lappend lines [join [lmap field $line {expr {$field eq "vss" ? 0 : $field}}]]
        }
    }
    if {$lines eq {}} {
        error "the trim comparator's reference $reference is not in the input switch"
    }
    return [list $reference $lines]
}

# Comparator deck

proc trim::comparator_deck {header netlist vlogic {reference vref} {reference_lines {}}} {
    variable span
    variable steps
    variable vref
    variable source_resistance

    set half [expr {$vlogic / 2.0}]
    set lines [list "Newslew trim comparator offset, one mismatch sample" \
        ".include $header" \
        ".include $netlist" \
        ".options noinit" \
        "" \
        "* first in the deck, see trim::analog_netlist" \
        "xcmp cal_out $reference strobe out vddl 0 comparator" \
        "" \
        "* cal_out while evaluating" \
        "Vcal cal_drive 0 dc $vref" \
        "Rcal cal_drive cal_out $source_resistance" \
        "XCCAL cal_out 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12" \
        "" \
        "* reference input as in the top level" \
        "Vref vref_drive 0 $vref" \
        "Rref vref_drive vref 1k" \
        {*}$reference_lines \
        "Vddl vddl 0 $vlogic" \
        "" \
        "* strobe from the logic's comp_clk buffer, 1 ns edges from its bridge" \
        "Vclk clock 0 pulse(0 $vlogic 5n 1n 1n 60n 200n)" \
        "XB1 clock_b clock 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "XB2 clock_b clock vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58" \
        "XB3 strobe clock_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58" \
        "XB4 strobe clock_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58" \
        "" \
        "* UVLO comparator, the other load of the strobe, on inputs of its own as behind the" \
        "* UVLO divider's filters, 30 mV below its trip" \
        "Vtap tap 0 [expr {$vref - 0.03}]" \
        "Vuvlo_ref uvlo_ref 0 $vref" \
        "xuvlo tap uvlo_ref strobe uvlo_out vddl 0 comparator" \
        "" \
        ".control" \
        "set num_threads=1"]

    foreach name {low high middle out k offset} {
        lappend lines "let $name = 0"
    }

    # At the default reltol the offset moved with the time step (doc/notes/trim_reltol.md)
    lappend lines "option reltol=1e-5" \
        "let low = [expr {-$span / 2}]" \
        "let high = [expr {$span / 2}]"
    foreach {name value} [list low [expr {-$span / 2}] high [expr {$span / 2}]] {
        lappend lines \
            "alter vcal dc = [expr {$vref + $value}]" \
            "tran 0.5n 40n" \
            "let out = v(out)\[length(v(out)) - 1\]" \
            "echo @ comparator_$name = \$&out" \
            "destroy"
    }
    lappend lines \
        "let k = 0" \
        "while k < $steps" \
        "  let middle = (low + high) / 2" \
        "  alter vcal dc = $vref + middle" \
        "  tran 0.5n 40n" \
        "  let out = v(out)\[length(v(out)) - 1\]" \
        "  echo @ comparator_step = \$&k \$&middle \$&out" \
        "  if out gt $half" \
        "    let high = middle" \
        "  else" \
        "    let low = middle" \
        "  end" \
        "  let k = k + 1" \
        "  destroy" \
        "end" \
        "let offset = (low + high) / 2" \
        "echo @ offset = \$&offset" \
        "echo @ done = 1" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Search deck

# The search and the regulating points are one transient that the control block stops,
# alters and resumes, so that every point is reached from the last one as on the chip. An
# operating point from scratch can land on another branch: at tt (seed 2, code 16, VIN
# 3.3 V) it held the dynamic biaser on and VOUT 19 mV higher, and that state is stable.
# The only operating point is the start, with VIN at 0 V.
proc trim::search_deck {header netlist analog ports vlogic offset} {
    variable power_up
    variable reach_settle
    variable gain_offset
    variable supplies
    variable search_supply
    variable load
    variable target
    variable vref
    variable calibration_settle
    variable startup_settle
    variable regulation_settle
    variable vin_slew
    variable time_step

    set lines [list "Newslew trim search and regulation, one mismatch sample" \
        ".include $header" \
        ".include $netlist" \
        ".options noinit klu" \
        "" \
        $analog \
        [instance $ports] \
        "" \
        "Vin vin 0 dc 0 pwl(0 0 [lindex $power_up 0] $search_supply)" \
        "Vddl vddl 0 $vlogic" \
        "Vref vref_drive 0 $vref" \
        "Rref vref_drive vref 1k"]
    foreach name {cal az trim4 trim3 trim2 trim1 trim0} {
        set node [expr {$name in {cal az} ? "${name}_l" : $name}]
        set level [expr {$name in {cal az trim4} ? $vlogic : 0}]
        lappend lines "V$name ${name}_drive 0 dc $level" "R$name ${name}_drive $node 1k"
    }
    lappend lines \
        "Rclk 0 comp_clk 1k" \
        "Rload vout 0 $load" \
        "Cload vout 0 100p" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(xdut.cal_out) v(vref) v(vout) v(vin) v(xdut.cal) v(xdut.az)"

    # Vectors made before the first analysis live in the const plot and stay
    # visible from every later plot (doc/notes/trim_control_vectors.md)
    foreach name {n now next mark early late drift tries vos16 vos20 best distance
                  predicted trial gain follow evaluate level k offset start
                  before after level_cal level_az level_vin started} {
        lappend lines "let $name = 0"
    }
    lappend lines "let offset = $offset"

    # The operating point at VIN 0 V must converge, never continue from a transient op
    set calibration [list 1 1]
    lappend lines "optran 1 1 1 0 0 0" \
        "" "* power-up at mid-scale, and the DAC's slope from four steps up" \
        {*}[settle middle $calibration [lindex $power_up 1] [lrange $power_up 1 end]] \
        "echo @ power_up = \$&now" \
        "let vos16 = late" \
        {*}[code_lines 20 $vlogic] \
        {*}[settle slope $calibration {} $calibration_settle] \
        "let vos20 = late"

    # The gain run's code is picked from the slope, near mid-scale. The ends of the DAC
    # come last: beyond about 20 mV of follower offset the dynamic biaser can latch on
    # and stay on at every later code (tt, seed 1). The evaluate phase starts where az is
    # altered, at the stop, and is read 1 us later between the two time points around it.
    lappend lines "" "* evaluate gain at the code nearest to $gain_offset V of offset" \
        "let best = 16" \
        "let distance = 1" \
        "let k = 0" \
        "while k < 32" \
        "  let predicted = vos16 + (k - 16) * (vos20 - vos16) / 4" \
        "  if abs(abs(predicted) - $gain_offset) lt distance" \
        "    let distance = abs(abs(predicted) - $gain_offset)" \
        "    let best = k" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        "echo @ gain_code = \$&best" \
        {*}[code_lines_from best $vlogic] \
        {*}[settle gain_code $calibration {} $calibration_settle] \
        "let follow = late" \
        "let start = now" \
        "alter vaz dc = 0" \
        {*}[wait_until "start + 1e-6"] \
        "let before = v(xdut.cal_out)\[n - 1\] - v(vref)\[n - 1\]" \
        "let after = v(xdut.cal_out)\[n\] - v(vref)\[n\]" \
        "let evaluate = before + (after - before) * (start + 1e-6 - time\[n - 1\]) / (time\[n\] - time\[n - 1\])" \
        "let gain = evaluate / follow" \
        "echo @ gain = \$&follow \$&evaluate \$&gain" \
        "alter vaz dc = $vlogic"

    # Each decision compares the follower offset, amplified by the evaluate
    # gain, with the comparator's own offset, as the strobe would see it.
    lappend lines "" "* SAR search" "let trial = 0"
    foreach k {4 3 2 1 0} {
        set weight [expr {1 << $k}]
        lappend lines \
            "let trial = trial + $weight" \
            {*}[code_lines_from trial $vlogic] \
            {*}[settle search_$k $calibration {} $calibration_settle] \
            "echo @ trial = \$&trial \$&late" \
            "if gain * late gt offset" \
            "  let trial = trial - $weight" \
            "end"
    }
    lappend lines "echo @ code = \$&trial" {*}[code_lines_from trial $vlogic]

    lappend lines "" "* regulation at the code found, $load ohm on VOUT" \
        {*}[regulation error $vlogic]

    # The untrimmed part has a power-up of its own, because a code changed while regulating
    # needed VIN ramps down, which ran four times slower. reset keeps the draw. The ends of
    # the DAC are visited first, the one with the smaller offset expected first, because
    # beyond about 20 mV the follower can latch the dynamic biaser on or oscillate with it
    # (tt, seeds 1 and 3). Where mid-scale does not come back, the follower is powered up
    # again before regulating.
    set ends [list \
        {*}[code_lines 0 $vlogic] \
        {*}[settle low_end $calibration {} $reach_settle] \
        {*}[code_lines 31 $vlogic] \
        {*}[settle high_end $calibration {} $reach_settle]]
    set reversed [list \
        {*}[lrange $ends [expr {[llength $ends] / 2}] end] \
        {*}[lrange $ends 0 [expr {[llength $ends] / 2 - 1}]]]
    lappend lines "" "* both ends of the DAC, then regulation at mid-scale" \
        {*}[power_up_from_reset middle_again 16 $vlogic] \
        "let vos16 = late" \
        "if abs(vos16 - 16 * (vos20 - vos16) / 4) lt abs(vos16 + 15 * (vos20 - vos16) / 4)" \
        {*}[indented $ends] \
        "else" \
        {*}[indented $reversed] \
        "end" \
        {*}[code_lines 16 $vlogic] \
        {*}[settle middle_back $calibration {} $calibration_settle] \
        "if abs(late - vos16) gt [lindex $reach_settle 2]" \
        {*}[indented [power_up_from_reset middle_fresh 16 $vlogic]] \
        "end" \
        {*}[regulation untrimmed $vlogic]
    lappend lines \
        "echo @ done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# Regulation from the calibration state at the search supply: VIN ramps to each supply in
# turn, the first ramp with the soft start released as on the chip
proc trim::regulation {label vlogic} {
    variable supplies
    variable search_supply
    variable vin_slew
    variable regulation_settle
    variable startup_settle

    set lines {}
    set previous $search_supply
    foreach supply $supplies {
        set ramp [expr {abs($supply - $previous) / $vin_slew}]
        set length [expr {[lindex $regulation_settle 0] + $ramp}]
        lappend lines \
            "let start = now" \
            "let next = now + $ramp" \
            "alter @vin\[pwl\] = \[ 0 $previous \$&start $previous \$&next $supply \]"
        if {$previous == $search_supply} {
            lappend lines "alter vcal dc = 0" "alter vaz dc = 0"
            set length [expr {$length + [lindex $startup_settle 0]}]
        }
        lappend lines \
            {*}[settle ${label}_$supply {0 0} $length $regulation_settle] \
            "echo @ $label = $supply \$&late"
        set previous $supply
    }
    return $lines
}

# A new transient from VIN 0 V at the given code, in calibration
proc trim::power_up_from_reset {name code vlogic} {
    variable power_up
    set settling [lrange $power_up 1 end]
    return [list "destroy all" "reset" {*}[code_lines $code $vlogic] \
        "let started = 0" \
        "let now = 0" \
        {*}[settle $name {1 1} [lindex $settling 0] $settling]]
}

proc trim::indented {lines} {
    return [lmap line $lines {string cat "  " $line}]
}

# Runs the transient on until time passes the expression. The first call starts it.
proc trim::wait_until {expression} {
    variable time_step
    return [list \
        "let next = $expression" \
        "delete all" \
        "stop when time > \$&next" \
        "if started gt 0" \
        "  resume" \
        "else" \
        "  tran $time_step 1" \
        "  let started = 1" \
        "end" \
        {*}[sample now time]]
}

# The latest time point of a saved vector
proc trim::sample {name vector} {
    return [list "let n = length(time) - 1" "let $name = $vector\[n\]"]
}

# Lets one point settle and prints it as "name value drift tolerance". mode is the cal and
# az levels (1 or 0). The drift is the change over the last window, and the window is
# repeated up to the given number of times more until it falls within the tolerance.
proc trim::settle {name mode length settle} {
    variable target
    lassign $settle nominal window tolerance tries
    if {$length eq {}} {
        set length $nominal
    }
    lassign $mode cal az
    if {$cal} {
        set probe "(v(xdut.cal_out)\[n\] - v(vref)\[n\])"
    } else {
        set probe "(v(vout)\[n\] - $target)"
    }
    return [list \
        "let mark = now" \
        {*}[wait_until "mark + [expr {$length - $window}]"] \
        "let early = $probe" \
        {*}[wait_until "mark + $length"] \
        "let late = $probe" \
        "let drift = abs(late - early)" \
        "let tries = 0" \
        "while drift gt $tolerance and tries lt $tries" \
        "  let early = late" \
        {*}[lmap line [wait_until "now + $window"] {string cat "  " $line}] \
        "  let late = $probe" \
        "  let drift = abs(late - early)" \
        "  let tries = tries + 1" \
        "end" \
        "echo @ point = $name \$&late \$&drift $tolerance" \
        "let level_cal = v(xdut.cal)\[n\]" \
        "let level_az = v(xdut.az)\[n\]" \
        "let level_vin = v(vin)\[n\]" \
        "echo @ levels = $cal $az \$&level_cal \$&level_az \$&level_vin"]
}

# Level of one bit of a code held in a control-language vector, 0 or 1
proc trim::bit {vector weight} {
    return "(floor($vector / $weight) - 2 * floor($vector / [expr {2 * $weight}]))"
}

proc trim::code_lines {code vlogic} {
    set lines {}
    foreach k {4 3 2 1 0} {
        lappend lines "alter vtrim$k dc = [expr {($code >> $k) & 1 ? $vlogic : 0}]"
    }
    return $lines
}

# alter takes the level as a number through $&: with the expression written into alter
# itself, ngspice set wrong levels
proc trim::code_lines_from {vector vlogic} {
    set lines {}
    foreach k {4 3 2 1 0} {
        lappend lines \
            "let level = $vlogic * [bit $vector [expr {1 << $k}]]" \
            "alter vtrim$k dc = \$&level"
    }
    return $lines
}

# Log

# A stop of the transient ends its run with "simulation interrupted", and ngspice
# sometimes names the first stop "Too many iterations without convergence". Such a
# doAnalyses line is a pause, not a failure, where the next line says interrupted.
proc trim::check_log {log} {
    variable failures
    set lines [lmap line [split $log \n] {
        set line [string trim $line]
        if {$line eq {}} continue
        set line
    }]
    set index 0
    foreach line $lines {
        incr index
        if {[string match doAnalyses:* $line] && [string match *interrupted [lindex $lines $index]]} {
            continue
        }
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                error "ngspice: $line"
            }
        }
    }
}

# Values echoed by the control block as "@ name = value ...", after a check of the log
# for failures
proc trim::results {log} {
    set values {}
    foreach {match name value} [regexp -all -inline -line {^@ (\w+) = (.*)$} $log] {
        dict lappend values $name [string trim $value]
    }
    return $values
}

proc trim::single {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    set value [lindex [dict get $values $name] end]
    if {[llength $value] != 1 || ![measure::is_number $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

# Every line printed under name, each checked to be count numbers
proc trim::rows {values name count} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    set rows [dict get $values $name]
    foreach row $rows {
        if {[llength $row] != $count} {
            error "$name has [llength $row] fields, expected $count: \"$row\""
        }
        foreach field $row {
            if {![measure::is_number $field]} {
                error "$name is not a number: \"$row\""
            }
        }
    }
    return $rows
}

# Comparator offset from the bisection steps, recomputed here: each step must sit in the
# middle of the bracket that the earlier decisions leave, and the printed offset must be
# the middle of the last bracket.
proc trim::bisection {values vlogic} {
    variable span
    variable steps

    if {[single $values done] != 1} {
        error "comparator deck did not finish"
    }
    if {[single $values comparator_low] > $vlogic / 2.0 || [single $values comparator_high] < $vlogic / 2.0} {
        error "comparator does not decide both ways across the search span"
    }
    set rows [rows $values comparator_step 3]
    if {[llength $rows] != $steps} {
        error "comparator bisection has [llength $rows] steps, expected $steps"
    }
    set low [expr {-$span / 2.0}]
    set high [expr {$span / 2.0}]
    set resolution [expr {$span / 2.0 ** ($steps + 4)}]
    set index 0
    foreach row $rows {
        lassign $row step middle out
        set expected [expr {($low + $high) / 2.0}]
        if {$step != $index || abs($middle - $expected) > $resolution} {
            error "comparator step $step tried [format %.6g $middle] V, the bisection gives [format %.6g $expected] V"
        }
        if {$out > $vlogic / 2.0} {
            set high $expected
        } else {
            set low $expected
        }
        incr index
    }
    set offset [expr {($low + $high) / 2.0}]
    set printed [single $values offset]
    if {abs($printed - $offset) > $resolution} {
        error "comparator offset printed as [format %.6g $printed] V, the steps give [format %.6g $offset] V"
    }
    return $offset
}

# Trim code from the search trials, recomputed here: the bit of each trial stays unless the
# strobe would see gain x follower offset above the comparator offset. The printed values are
# rounded, so a trial within a part in 1e4 of the threshold may go either way, and the next
# trial (or the code) shows which way the deck took.
proc trim::search_code {values offset} {
    lassign [lindex [rows $values gain 3] end] follow evaluate gain
    set rows [rows $values trial 2]
    if {[llength $rows] != 5} {
        error "search has [llength $rows] trials, expected 5"
    }
    set printed [single $values code]
    set code 0
    set weights {16 8 4 2 1}
    foreach row $rows weight $weights index {0 1 2 3 4} {
        lassign $row trial vos
        if {$trial != $code + $weight} {
            error "search tried code $trial where the earlier trials give [expr {$code + $weight}]"
        }
        set seen [expr {$gain * $vos}]
        set margin [expr {1e-4 * max(abs($seen), abs($offset), 1e-6)}]
        if {$seen > $offset + $margin} {
            continue
        }
        if {$seen < $offset - $margin} {
            set code $trial
            continue
        }
        if {$weight > 1} {
            set taken [expr {[lindex $rows $index+1 0] - $weight / 2}]
        } else {
            set taken $printed
        }
        if {$taken == $trial} {
            set code $trial
        }
    }
    if {$printed != $code} {
        error "search printed code $printed, the trials give $code"
    }
    return $code
}

# Signed VOUT - 1.8 V at each supply, from "supply deviation" pairs, in the order of supplies
proc trim::deviations {values label} {
    variable supplies
    if {![dict exists $values $label]} {
        error "ngspice printed no $label"
    }
    set found {}
    foreach pair [dict get $values $label] {
        lassign $pair supply deviation
        if {[llength $pair] != 2 || ![measure::is_number $supply] || ![measure::is_number $deviation]} {
            error "$label at VIN $supply is not a number: \"$pair\""
        }
        dict set found $supply $deviation
    }
    if {[lsort -real [dict keys $found]] ne [lsort -real $supplies] || [dict size $found] != [llength [dict get $values $label]]} {
        error "$label was printed for VIN [join [lmap pair [dict get $values $label] {lindex $pair 0}] {, }] instead of [join $supplies {, }]"
    }
    return [lmap supply $supplies {dict get $found $supply}]
}

# Largest |VOUT - 1.8 V| over the supplies
proc trim::worst_deviation {values label} {
    return [expr {abs([lindex [measure::worst [deviations $values $label]] 0])}]
}

# Settled points by name, each {value drift tolerance}
proc trim::points {values} {
    variable supplies
    if {![dict exists $values point]} {
        error "ngspice printed no point"
    }
    set points {}
    foreach row [dict get $values point] {
        lassign $row name value drift tolerance
        if {[llength $row] != 4} {
            error "point is garbled: \"$row\""
        }
        foreach number [list $value $drift $tolerance] {
            if {![measure::is_number $number]} {
                error "point $name is not a number: \"$row\""
            }
        }
        if {[dict exists $points $name]} {
            error "point $name was printed twice"
        }
        dict set points $name [list $value $drift $tolerance]
    }
    set expected {middle slope gain_code search_4 search_3 search_2 search_1 search_0
                  middle_again low_end high_end middle_back}
    foreach supply $supplies {
        lappend expected error_$supply untrimmed_$supply
    }
    foreach name $expected {
        if {![dict exists $points $name]} {
            error "ngspice printed no point $name"
        }
    }
    return $points
}

# Names of the points whose drift over the last window stayed above the tolerance
proc trim::unsettled {points} {
    set names {}
    dict for {name point} $points {
        lassign $point value drift tolerance
        if {$drift > $tolerance} {
            lappend names $name
        }
    }
    return $names
}

# ngspice's own transient op, which the decks turn off. Any use of it is a fallback.
proc trim::transient_ops {log} {
    return [regexp -all -line {^\s*Note: Transient op started} $log]
}

# Figures of the search deck
proc trim::figures {values offset} {
    variable supplies
    variable repeat_tolerance
    variable least_offset
    variable most_offset
    variable most_swing

    if {[single $values done] != 1} {
        error "search deck did not finish"
    }
    set points [points $values]

    lassign [lindex [rows $values gain 3] end] follow evaluate gain
    if {abs($follow) < $least_offset} {
        error "follower offset [format %.3g $follow] V at the gain code is too small for a gain"
    }
    if {abs($follow) > $most_offset} {
        error "follower offset [format %.3g $follow] V at the gain code: the amplifier does not follow"
    }
    if {abs($evaluate) > $most_swing} {
        error "cal_out moves [format %.3g $evaluate] V in the evaluate phase, beyond small signal"
    }
    if {$gain <= 0} {
        error "evaluate gain $gain is not positive"
    }
    if {abs($gain - $evaluate / $follow) > 1e-3 * abs($gain)} {
        error "evaluate gain $gain is not [format %.6g $evaluate] / [format %.6g $follow]"
    }

    foreach row [rows $values levels 5] {
        lassign $row expected_cal expected_az cal az vin
        foreach expected [list $expected_cal $expected_az] value [list $cal $az] name {cal az} {
            if {$expected ? $value < 0.8 * $vin : $value > 0.2 * $vin} {
                error "$name is at $value V with VIN at $vin V, expected [expr {$expected ? "high" : "low"}]"
            }
        }
    }

    set first [lindex [dict get $points middle] 0]
    set again [lindex [dict get $points middle_again] 0]
    if {abs($first - $again) > $repeat_tolerance} {
        error "mid-scale offset moved from $first to $again V after reset: the mismatch draw changed"
    }
    set code [search_code $values $offset]
    set errors [deviations $values error]
    set power_up [single $values power_up]
    set result [list \
        error_mv [format %.3f [expr {1000 * [worst_deviation $values error]}]] \
        untrimmed_mv [format %.3f [expr {1000 * [worst_deviation $values untrimmed]}]] \
        code $code \
        code_margin [expr {min($code, 31 - $code)}] \
        offset_mv [format %.3f [expr {1000 * $offset}]] \
        eval_gain [format %.3f $gain] \
        power_up_us [format %.1f [expr {1e6 * $power_up}]]]
    foreach supply $supplies deviation $errors {
        lappend result error_[string map {. v} $supply]_mv [format %.3f [expr {1000 * $deviation}]]
    }

    # an end of the DAC where the follower did not settle gives no reach
    set unsettled [unsettled [dict filter $points key low_end high_end]]
    foreach {name figure} {low_end reach_low_mv high_end reach_high_mv} {
        if {$name ni $unsettled} {
            lappend result $figure [format %.3f [expr {1000 * [lindex [dict get $points $name] 0]}]]
        }
    }
    lappend result reach_unsettled [llength $unsettled]
    return $result
}

proc trim::main {} {
    set folder [measure::setting SIGNOFF_DIR]
    set header [measure::setting SIGNOFF_HEADER]
    set netlist [measure::setting SIGNOFF_NETLIST]
    set vlogic [measure::setting SIGNOFF_VLOGIC]
    measure::check_number SIGNOFF_VLOGIC $vlogic
    set top [file normalize spice/newslew.spice]
    foreach path [list $header $netlist $top] {
        if {![file exists $path]} {
            error "$path does not exist"
        }
    }

    # comparator alone
    set channel [open $top r]
    set top_text [read $channel]
    close $channel
    set channel [open [file normalize spice/input_switch.spice] r]
    set switch_text [read $channel]
    close $channel
    lassign [comparator_reference $top_text $switch_text] reference reference_lines
    lassign [measure::simulate $folder comparator [comparator_deck $header $netlist $vlogic $reference $reference_lines]] text notes
    check_log "$text\n$notes"
    set fallbacks [transient_ops "$text\n$notes"]
    set offset [bisection [results $text] $vlogic]

    # calibration path and regulating loop, one draw
    lassign [analog_netlist $top_text] analog ports
    lassign [measure::simulate $folder search [search_deck $header $netlist $analog $ports $vlogic $offset]] text notes
    check_log "$text\n$notes"
    set values [results $text]
    set unsettled [unsettled [dict remove [points $values] low_end high_end middle_back]]
    incr fallbacks [expr {[transient_ops "$text\n$notes"] + [llength $unsettled]}]

    foreach line [printed [figures $values $offset] $fallbacks] {
        puts $line
    }
    if {$fallbacks} {
        error "$fallbacks fallbacks (unsettled points: [join [concat $unsettled] {, }]), so the output error is not printed"
    }
}

# Lines to print. With a fallback the output errors are left out, so that no row can
# take them as trusted.
proc trim::printed {figures fallbacks} {
    set lines {}
    foreach {name value} $figures {
        if {$fallbacks == 0 || !([string match error* $name] || $name eq "untrimmed_mv")} {
            lappend lines "$name = $value"
        }
    }
    lappend lines "fallbacks = $fallbacks"
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch trim::main message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
