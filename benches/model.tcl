# Model bench: block parameters from the corner's netlists, the real-number model's load step
# against the transistors' own
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # load step ends (A)
    variable light 0.5e-3
    variable heavy 20e-3

    # input ramp of the core deck: span (V), then hold, down and up times and the largest
    # time step (s); 5 mV/us on the way down
    variable ramp {0.25 2e-6 50e-6 100e-6 0.2e-6}

    # input step of the core deck, near the difference at the transistors' deepest
    # undershoot: size (V), start, edge and length (s), and the window at its end over which
    # the settled gate current is read
    variable step {-0.15 0.5e-6 10e-9 1.5e-6 0.2e-6}

    # gate points between the two loads' gate voltages, over which the capacitances are averaged
    variable capacitance_points 9
    variable capacitance_frequency 1e6

    # The gain runs are read at 0.1 Hz. Their ratio cancels every load on the gate node, but
    # the Miller path adds a real part to the gate admittance that grows with frequency.
    variable gain_frequency 0.1

    # the transistors' undershoot from the deck's own measure and from its waveform must agree (V)
    variable undershoot_tolerance 0.5e-3

    # lines of an ngspice log that void a run, a fallback to a transient op among them
    variable failures {
        {^\s*Error}
        {[Ee]rror:}
        {no such vector}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {iteration limit reached}
        {Transient op started}
        {[Uu]nknown subckt}
        {doAnalyses}
    }

    # cells that the core deck leaves out
    variable core_left_out {divider input_switch level_shifter comparator uvlo_divider follower_load}

    variable model_files {model/newslew.sv rtl/sar_control.sv rtl/clock_gate.sv tb/model_loadstep.sv}
}

# Netlist text

# Lines with continuations joined and comments dropped
proc model::logical_lines {text} {
    set lines {}
    foreach line [split [regsub -all {\n[ \t]*\+} $text " "] \n] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Ports and body lines of one subcircuit
proc model::subckt {text name} {
    set lines [logical_lines $text]
    set start -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [string equal -nocase [lindex $fields 1] $name]} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "no subcircuit $name"
    }
    set ports [lmap field [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        expr {[string first = $field] >= 0 ? [continue] : $field}
    }]
    set body {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match -nocase .ends* $line]} {
            return [list $ports $body]
        }
        lappend body [regexp -all -inline {\S+} $line]
    }
    error "subcircuit $name has no .ends"
}

# Instances of newslew_analog with their nodes as seen through the instance that places
# it (a list of node names in port order). Returns {instance nodes cell} triples.
proc model::analog_instances {top nodes} {
    lassign [subckt $top newslew_analog] ports body
    if {[llength $nodes] != [llength $ports]} {
        error "newslew_analog has [llength $ports] ports, [llength $nodes] nodes given"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set instances {}
    foreach fields $body {
        if {![string match -nocase x* [lindex $fields 0]]} {
            error "newslew_analog holds a device of its own: [join $fields]"
        }
        set inner [lmap node [lrange $fields 1 end-1] {
            expr {[dict exists $map $node] ? [dict get $map $node] : $node}
        }]
        lappend instances [list [lindex $fields 0] $inner [lindex $fields end]]
    }
    return $instances
}

# Instances of newslew_analog on nodes of their own names, vss on ground
proc model::grounded_instances {library} {
    set ports [lindex [subckt $library newslew_analog] 0]
    return [analog_instances $library [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}]]
}

# The instance of a cell, which must be placed exactly once
proc model::instance_of {instances cell} {
    set found [lsearch -all -inline -index 2 $instances $cell]
    if {[llength $found] != 1} {
        error "newslew_analog places [llength $found] instances of $cell, one expected"
    }
    return [lindex $found 0]
}

# Instance line with some ports moved to other nodes ({port node ...}, by the cell's port names)
proc model::placed {instance library {moves {}}} {
    lassign $instance name nodes cell
    set ports [lindex [subckt $library $cell] 0]
    if {[llength $ports] != [llength $nodes]} {
        error "$name has [llength $nodes] nodes, $cell has [llength $ports] ports"
    }
    dict for {port node} $moves {
        set index [lsearch -exact $ports $port]
        if {$index < 0} {
            error "$cell has no port $port"
        }
        lset nodes $index $node
    }
    return [join [list $name {*}$nodes $cell]]
}

# Regulating setup of benches/lib/regulating.spice with newslew_analog laid out flat, so that
# its inner nodes (gate, sense) are nodes of the deck, and the pass current through vpass
proc model::regulating_lines {library regulating} {
    set lines {}
    set placed 0
    foreach line [split $regulating \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [string equal -nocase [lindex $fields end] newslew_analog]} {
            set instances [analog_instances $library [lrange $fields 1 end-1]]
            foreach instance $instances {
                if {[lindex $instance 2] eq "pass_device"} {
                    lappend lines [placed $instance $library {vout pass_out}]
                } else {
                    lappend lines [placed $instance $library]
                }
            }
            incr placed
        } else {
            lappend lines $line
        }
    }
    if {$placed != 1} {
        error "the regulating setup places newslew_analog $placed times, once expected"
    }
    set vout [lindex [instance_of $instances pass_device] 1 [lsearch -exact [lindex [subckt $library pass_device] 0] vout]]
    lappend lines "vpass pass_out $vout 0"
    return $lines
}

# Deck of the whole analog part regulating, with the loop broken for AC at the feedback input.
# At each load it prints the operating point and the gate's response to the input and to a
# current injected into the gate.
proc model::amplifier_deck {includes library regulating} {
    variable light
    variable heavy
    variable gain_frequency
    set lines [list "Newslew model parameters: amplifier at the regulating point" \
        {*}[lmap path $includes {format ".include %s" $path}] \
        ".options noinit" \
        "" \
        {*}[regulating_lines $library $regulating] \
        "" \
        "vsrc vsrc 0 {vdd}" \
        "rsrc vsrc vin 0.1" \
        "iload vout 0 dc $light" \
        "" \
        "* loop broken for AC only" \
        "lbreak fb fb_in 1e9" \
        "cbreak fb_in drive 1e3" \
        "vdrive drive 0 dc 0 ac 1" \
        "iinject 0 gate dc 0 ac 0" \
        "" \
        ".control" \
        "set num_threads=1"]
    foreach load [list $light $heavy] name {light heavy} {
        lappend lines \
            "alter @iload\[dc\] = $load" \
            "op" \
            "let gate = v(gate)" \
            "let output = v(vout)" \
            "let feedback = v(fb)" \
            "let reference = v(vref)" \
            "let sense = v(sense)" \
            "let pass = i(vpass)" \
            "echo @ point = $name \$&gate \$&output \$&feedback \$&reference \$&sense \$&pass" \
            "destroy" \
            "alter @vdrive\[acmag\] = 1" \
            "alter @iinject\[acmag\] = 0" \
            "ac lin 1 $gain_frequency $gain_frequency" \
            "let real_part = real(v(gate))" \
            "let imaginary_part = imag(v(gate))" \
            "echo @ input_response = $name \$&real_part \$&imaginary_part" \
            "destroy" \
            "alter @vdrive\[acmag\] = 0" \
            "alter @iinject\[acmag\] = 1" \
            "ac lin 1 $gain_frequency $gain_frequency" \
            "let real_part = real(v(gate))" \
            "let imaginary_part = imag(v(gate))" \
            "echo @ gate_impedance = $name \$&real_part \$&imaginary_part" \
            "destroy"
    }
    lappend lines "echo @ done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# Instances of the core deck: newslew_analog without the divider and the parts on the
# input and calibration side, whose nodes the deck drives itself. The biaser gets an input of
# its own and its tail sink a meter.
proc model::core_lines {instances library} {
    variable core_left_out
    set moves [dict create \
        error_amp {inp inp inn vref gate gate cal 0 calb vin cal_out cal_out} \
        dynamic_bias {inp biaser_inp inn vref boost_tail boost_tail} \
        pass_device {gate gate vout vout}]
    set lines {}
    foreach cell {error_amp dynamic_bias pass_device} {
        instance_of $instances $cell
    }
    foreach instance $instances {
        set cell [lindex $instance 2]
        if {$cell in $core_left_out} {
            continue
        }
        lappend lines [placed $instance $library [expr {[dict exists $moves $cell] ? [dict get $moves $cell] : {}}]]
    }
    return $lines
}

# Deck of the amplifier, biaser, DAC, bias and pass device with the gate held at its
# light-load voltage. The amplifier's input ramps down from VREF by the span and then up to
# VREF plus the span, once with the biaser's input on it (edyn gain 1) and once with the
# biaser at rest on VREF (gain 0). A DC sweep needed gmin stepping at every point of this
# circuit (0.3 s a point); the ramp is slow against every inner node, so it reads as DC.
# Last, with the biaser on the input again, vstep steps the input from VREF.
proc model::core_deck {includes library light_point folder vlogic} {
    variable ramp
    variable step
    lassign $ramp span hold down up largest
    lassign $step size start edge length
    lassign $light_point gate output feedback reference sense
    set instances [grounded_instances $library]
    set low [expr {$reference - $span}]
    set high [expr {$reference + $span}]
    set bottom [expr {$hold + $down}]
    set end [expr {$bottom + $up}]
    set lines [list "Newslew model parameters: slew and boost currents at the light-load gate voltage" \
        {*}[lmap path $includes {format ".include %s" $path}] \
        ".options noinit" \
        "" \
        {*}[core_lines $instances $library] \
        "" \
        "vin vin 0 {vdd}" \
        "vddl vddl 0 {vlogic}" \
        "vref vref 0 $reference" \
        "vinp ramp 0 pwl(0 $reference $hold $reference $bottom $low $end $high)" \
        "vstep inp ramp pulse(0 0 0 $edge $edge 1 2)" \
        "edyn biaser_inp vref inp vref 1" \
        "vboost tail boost_tail 0" \
        "vgate gate 0 $gate" \
        "vout vout 0 $output" \
        "vtrim4 trim4 0 $vlogic"]
    foreach bit {3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 0"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
        "tran $largest $end 0 $largest" \
        "wrdata [file join $folder core_boosted.dat] v(inp) i(vgate) i(vboost)" \
        "destroy" \
        "alter edyn gain = 0" \
        "tran $largest $end 0 $largest" \
        "wrdata [file join $folder core_rest.dat] v(inp) i(vgate) i(vboost)" \
        "destroy" \
        "alter edyn gain = 1" \
        "alter @vstep\[pulse\] = \[ 0 $size $start $edge $edge 1 2 \]" \
        "tran [expr {$edge / 20}] $length 0 [expr {$edge / 20}]" \
        "wrdata [file join $folder core_step.dat] i(vgate) i(vboost)" \
        "destroy" \
        "echo @ done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# Deck of the pass device with the divider and the output load: a DC sweep of the gate
# with VOUT held, then the gate and output capacitances between the two loads' gate voltages
proc model::pass_deck {includes library regulating light_point heavy_point folder supply} {
    variable capacitance_points
    variable capacitance_frequency
    lassign $light_point light_gate output feedback reference sense
    set heavy_gate [lindex $heavy_point 0]
    set instances [grounded_instances $library]
    set loads [lsearch -all -inline -regexp [split $regulating \n] {^\s*[cC]\S*\s+vout\s+0\s}]
    if {[llength $loads] == 0} {
        error "the regulating setup has no capacitor on vout"
    }
    set lines [list "Newslew model parameters: pass device and output node" \
        {*}[lmap path $includes {format ".include %s" $path}] \
        ".options noinit" \
        "" \
        [placed [instance_of $instances pass_device] $library {vout pass_out}] \
        [placed [instance_of $instances divider] $library] \
        {*}$loads \
        "" \
        "vin vin 0 {vdd}" \
        "vgate gate 0 dc $light_gate ac 0" \
        "vpass pass_out vout 0" \
        "vout vout 0 dc $output ac 0" \
        "vsense sense 0 $sense" \
        "" \
        ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
        "dc vgate 0 $supply 2m" \
        "wrdata [file join $folder pass_sweep.dat] i(vpass)" \
        "destroy"]
    set count [expr {$capacitance_points - 1}]
    for {set k 0} {$k <= $count} {incr k} {
        set voltage [expr {$light_gate + ($heavy_gate - $light_gate) * $k / double($count)}]
        lappend lines \
            "alter @vgate\[dc\] = $voltage" \
            "alter @vgate\[acmag\] = 1" \
            "alter @vout\[acmag\] = 0" \
            "ac lin 1 $capacitance_frequency $capacitance_frequency" \
            "let gate_part = imag(i(vgate))" \
            "let output_part = imag(i(vout))" \
            "echo @ gate_drive = $voltage \$&gate_part \$&output_part" \
            "destroy" \
            "alter @vgate\[acmag\] = 0" \
            "alter @vout\[acmag\] = 1" \
            "ac lin 1 $capacitance_frequency $capacitance_frequency" \
            "let gate_part = imag(i(vgate))" \
            "let output_part = imag(i(vout))" \
            "echo @ output_drive = $voltage \$&gate_part \$&output_part" \
            "destroy"
    }
    lappend lines "echo @ done = 1" ".endc" ".end"
    return [join $lines \n]\n
}

# The load-step deck as it stands, with its includes made absolute and its waveform file
# written into folder
proc model::loadstep_deck {header netlist deck folder} {
    variable root
    set lines {}
    set wrote 0
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            if {[lindex [file split $path] end] eq "newslew.spice"} {
                lappend lines ".include $header" ".include $netlist"
            }
            lappend lines ".include [file normalize [file join $root benches $path]]"
        } elseif {[regexp {^(\s*wrdata\s+)(\S+)(.*)$} $line -> head file tail]} {
            lappend lines "$head[file join $folder $file]$tail"
            incr wrote
        } else {
            lappend lines $line
        }
    }
    if {$wrote != 1} {
        error "the load-step deck writes $wrote waveform files, one expected"
    }
    if {[lsearch -regexp $lines {^\s*\.include\s.*newslew\.spice}] < 0} {
        error "the load-step deck does not include the top level"
    }
    return [join $lines \n]
}

# Log reading

proc model::check_log {log} {
    variable failures
    foreach line [split $log \n] {
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                error "ngspice: [string trim $line]"
            }
        }
    }
}

# Lines "@ name = fields" as a dict of lists of rows
proc model::results {log} {
    set values {}
    foreach {match name value} [regexp -all -inline -line {^@ (\w+) = (.*)$} $log] {
        dict lappend values $name [string trim $value]
    }
    if {![dict exists $values done]} {
        error "the control block did not finish"
    }
    return $values
}

# Rows of name whose first field is label, each checked to be count numbers after the label
proc model::row {values name label count} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    set found {}
    foreach row [dict get $values $name] {
        if {[lindex $row 0] eq $label} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "ngspice printed $name $label [llength $found] times, once expected"
    }
    set fields [lrange [lindex $found 0] 1 end]
    if {[llength $fields] != $count} {
        error "$name $label has [llength $fields] values, $count expected"
    }
    foreach field $fields {
        if {![measure::is_number $field]} {
            error "$name $label is not a number: \"[lindex $found 0]\""
        }
    }
    return $fields
}

# Calculations

# Transconductance and conductance at the gate from the gate's response to 1 V at the
# feedback input and to 1 A into the gate, both complex {real imaginary}. The gate's load
# is the same in both, so their ratio is gm; the real part of the admittance is 1 / rout.
# Above the adaptive bias's dead zone the sense path can make that conductance negative.
proc model::amplifier {input_response impedance} {
    lassign $input_response input_real input_imaginary
    lassign $impedance impedance_real impedance_imaginary
    set magnitude [expr {$impedance_real ** 2 + $impedance_imaginary ** 2}]
    if {$magnitude == 0} {
        error "the gate impedance is zero"
    }
    set gm [expr {($input_real * $impedance_real + $input_imaginary * $impedance_imaginary) / $magnitude}]
    set gm_imaginary [expr {($input_imaginary * $impedance_real - $input_real * $impedance_imaginary) / $magnitude}]
    if {abs($gm_imaginary) > 0.01 * abs($gm)} {
        error "gm has a phase: [format %.3g $gm] + j[format %.3g $gm_imaginary] S"
    }
    if {$gm <= 0} {
        error "gm is [format %.3g $gm] S: the feedback input moves the gate the wrong way"
    }
    return [list $gm [expr {$impedance_real / $magnitude}]]
}

# Input difference at which the boost first reaches level on the way down from VREF, from
# time-ordered {difference boost} samples, interpolated between the two around it
proc model::boost_trip {samples level} {
    set previous {}
    foreach sample $samples {
        lassign $sample difference boost
        if {$previous eq {}} {
            if {$boost >= $level} {
                error "the boost is [format %.3g $boost] A at the start of the ramp, at or above $level A"
            }
        } elseif {$boost >= $level} {
            lassign $previous previous_difference previous_boost
            return [expr {abs($previous_difference + ($level - $previous_boost) * ($difference - $previous_difference) / ($boost - $previous_boost))}]
        }
        set previous $sample
    }
    error "the boost never reaches $level A on the way down"
}

# Figures of the two core ramps, each a list of time-ordered {difference gate boost} samples:
# the input difference, the current into the gate node (positive raises the gate) and the
# biaser's tail sink. The ramp goes down from zero difference first, then up past zero.
proc model::core_figures {rest boosted} {
    foreach name {rest boosted} {
        set samples [set $name]
        if {[llength $samples] < 3} {
            error "the $name ramp has [llength $samples] samples"
        }
        set differences [lmap sample $samples {lindex $sample 0}]
        if {[tcl::mathfunc::min {*}$differences] >= 0 || [tcl::mathfunc::max {*}$differences] <= 0} {
            error "the $name ramp does not span both signs of the input difference"
        }
        set ${name}_gate [lmap sample $samples {lindex $sample 1}]
    }
    set rest_sink [expr {-[tcl::mathfunc::min {*}$rest_gate]}]
    if {$rest_sink <= 0} {
        error "the amplifier never pulls the gate down at rest"
    }

    set lowest [lsearch -exact -real [lmap sample $boosted {lindex $sample 0}] \
        [tcl::mathfunc::min {*}[lmap sample $boosted {lindex $sample 0}]]]
    set down [lrange $boosted 0 $lowest]
    set rising [lmap sample $boosted {expr {[lindex $sample 0] < 0 ? [lindex $sample 2] : [continue]}}]
    set falling [lmap sample $boosted {expr {[lindex $sample 0] > 0 ? [lindex $sample 2] : [continue]}}]
    return [dict create \
        i_rest $rest_sink \
        i_rest_source [tcl::mathfunc::max {*}$rest_gate] \
        slew_boosted [expr {-[tcl::mathfunc::min {*}$boosted_gate]}] \
        boost_max [tcl::mathfunc::max {*}$rising] \
        boost_max_falling [tcl::mathfunc::max {*}$falling] \
        boost_trip [boost_trip [lmap sample $down {list [lindex $sample 0] [lindex $sample 2]}] 1e-6]]
}

# Response to the input step: the settled gate current over the window at the end (a sink
# is positive), and the times from the middle of the edge until the gate current reaches half
# of it and until the boost reaches level. Samples are time-ordered {time gate boost}.
proc model::step_figures {samples start edge window level} {
    if {[llength $samples] < 3} {
        error "the step run has [llength $samples] samples"
    }
    set times [lmap sample $samples {lindex $sample 0}]
    set sinks [lmap sample $samples {expr {-[lindex $sample 1]}}]
    set boosts [lmap sample $samples {lindex $sample 2}]
    set end [lindex $times end]
    set settled [measure::average $times $sinks [expr {$end - $window}] $end]
    if {$settled <= 0} {
        error "the amplifier does not pull the gate down after the step"
    }
    set middle [expr {$start + $edge / 2.0}]
    return [dict create \
        step_sink $settled \
        step_delay [expr {[measure::crossing $times $sinks [expr {$settled / 2.0}] rise $middle] - $middle}] \
        boost_delay [expr {[measure::crossing $times $boosts $level rise $middle] - $middle}]]
}

# Gate voltage at which the pass current reaches current, from a sweep of the gate
# (ascending), interpolated in the square root of the current
proc model::gate_at {gates currents current} {
    set previous {}
    foreach gate [lreverse $gates] value [lreverse $currents] {
        if {$previous ne {}} {
            lassign $previous previous_gate previous_value
            if {$previous_value < $current && $value >= $current} {
                set a [expr {sqrt(max($previous_value, 0.0))}]
                set b [expr {sqrt($value)}]
                return [expr {$previous_gate + (sqrt($current) - $a) * ($gate - $previous_gate) / ($b - $a)}]
            }
        }
        set previous [list $gate $value]
    }
    error "the pass current never reaches [format %.3g $current] A in the sweep"
}

# Pass law of the model, I = k vs^2 ln^2(1 + exp((VIN - gate - Vt) / vs)) in saturation:
# the square law at large drive, an exponential of slope 2/vs near the light load
proc model::softplus {x} {
    return [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
}

proc model::pass_current {k vt vs drive} {
    return [expr {$k * $vs ** 2 * [softplus [expr {($drive - $vt) / $vs}]] ** 2}]
}

# ln(exp(y) - 1), the inverse of the softplus
proc model::inverse_softplus {y} {
    return [expr {$y > 1 ? $y + log(1.0 - exp(-$y)) : log(exp($y) - 1.0)}]
}

# k and Vt of the pass law through two points {drive current} at a given vs. With c = vs sqrt(k),
# each point's Vt is drive - vs ln(exp(sqrt(I) / c) - 1); the two agree at one c, found by
# bisection in log c, because their difference falls from +inf as c grows.
proc model::pass_through {first second vs} {
    lassign $first drive_a current_a
    lassign $second drive_b current_b
    set low 1e-9
    set high 1e3
    for {set step 0} {$step < 200} {incr step} {
        set c [expr {sqrt($low * $high)}]
        set vt_a [expr {$drive_a - $vs * [inverse_softplus [expr {sqrt($current_a) / $c}]]}]
        set vt_b [expr {$drive_b - $vs * [inverse_softplus [expr {sqrt($current_b) / $c}]]}]
        if {$vt_a > $vt_b} {
            set low $c
        } else {
            set high $c
        }
    }
    return [list [expr {($c / $vs) ** 2}] $vt_a]
}

# k, Vt and vs of the pass law through three points {gate current}, lightest first. The two
# outer points fix k and Vt for each vs, and vs is found by bisection on the middle point's
# current: a small vs is the square law, which passes above the array's current between the
# two loads, and the largest vs that the outer points allow is a pure exponential.
proc model::pass_law {supply light middle heavy} {
    set points {}
    foreach point [list $light $middle $heavy] {
        lassign $point gate current
        if {$current <= 0} {
            error "pass-law points need positive currents"
        }
        lappend points [list [expr {$supply - $gate}] $current]
    }
    lassign $points first centre last
    lassign $first drive_a current_a
    lassign $centre drive_m current_m
    lassign $last drive_b current_b
    if {!($current_a < $current_m && $current_m < $current_b)} {
        error "pass-law points must rise in current"
    }
    if {!($drive_a < $drive_m && $drive_m < $drive_b)} {
        error "the pass current falls as the gate drive grows"
    }

    # a pure exponential through the outer points
    set vs_high [expr {($drive_b - $drive_a) / (0.5 * log($current_b / $current_a))}]
    set vs_low [expr {1e-4 * $vs_high}]
    lassign [pass_through $first $last $vs_low] k vt
    if {[pass_current $k $vt $vs_low $drive_m] < $current_m} {
        error "the pass current between the loads lies above the square law through them"
    }
    for {set step 0} {$step < 100} {incr step} {
        set vs [expr {0.5 * ($vs_low + $vs_high)}]
        lassign [pass_through $first $last $vs] k vt
        if {[pass_current $k $vt $vs $drive_m] > $current_m} {
            set vs_low $vs
        } else {
            set vs_high $vs
        }
    }
    return [list $k $vt $vs]
}

# Mean of samples over evenly spaced points, by the trapezoid rule
proc model::mean {values} {
    if {[llength $values] < 2} {
        error "a mean needs two points or more"
    }
    set sum [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    foreach value [lrange $values 1 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / ([llength $values] - 1)}]
}

# Capacitances from the AC rows of the gate drive and the output drive, each {voltage
# gate_part output_part}: imaginary parts of the two sources' currents at angular frequency
# omega. A source's current is positive into its positive node, so a capacitor on the driven
# node draws a negative imaginary part and one across to the held node a positive one. The
# pass device's charge is not reciprocal in saturation (its drain takes a share of the
# channel charge as the gate moves), so the Miller capacitance is read where it acts on the
# gate, from the gate's current as VOUT moves.
proc model::capacitances {gate_rows output_rows omega} {
    if {[llength $gate_rows] != [llength $output_rows]} {
        error "[llength $gate_rows] gate rows but [llength $output_rows] output rows"
    }
    set gate_total {}
    set miller {}
    set drain_coupling {}
    set output_total {}
    foreach gate_row $gate_rows output_row $output_rows {
        if {[llength $gate_row] != 3 || [llength $output_row] != 3} {
            error "an AC row is garbled: \"$gate_row\", \"$output_row\""
        }
        lassign $gate_row voltage gate_part coupled_part
        lassign $output_row output_voltage miller_part output_part
        if {$voltage != $output_voltage} {
            error "gate voltages of the two drives differ: $voltage and $output_voltage"
        }
        lappend gate_total [expr {-$gate_part / $omega}]
        lappend drain_coupling [expr {$coupled_part / $omega}]
        lappend miller [expr {$miller_part / $omega}]
        lappend output_total [expr {-$output_part / $omega}]
    }
    set cmiller [mean $miller]
    set result [dict create \
        cgate [expr {[mean $gate_total] - $cmiller}] \
        cmiller $cmiller \
        cout [expr {[mean $output_total] - $cmiller}] \
        cdrain_gate [mean $drain_coupling]]
    dict for {name value} $result {
        if {$value <= 0} {
            error "$name is [format %.3g $value] F, not positive"
        }
    }
    return $result
}

# Gain added per ampere of load between two loads, and the gain at no load on that line
proc model::adaptive {light heavy gm_light gm_heavy} {
    if {$heavy <= $light} {
        error "the heavy load must be above the light one"
    }
    set per_ampere [expr {($gm_heavy - $gm_light) / ($heavy - $light)}]
    return [list [expr {$gm_light - $per_ampere * $light}] $per_ampere]
}

# Undershoot as the load-step deck measures it: the 4 to 5 us mean less the lowest point
# from 5 to 12 us
proc model::undershoot {times values} {
    set level [measure::average $times $values 4e-6 5e-6]
    return [measure::undershoot $times $values $level 5e-6 12e-6]
}

proc model::error_pct {model transistor} {
    if {$transistor <= 0} {
        error "the transistors' undershoot is [format %.4g $transistor], not positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# Settling figures of benches/loadstep_post.tcl on the waveform in folder
proc model::settling {folder} {
    variable root
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : {}}]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches loadstep_post.tcl] 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} {
        error "loadstep_post.tcl on $folder: $output"
    }
    set figures {}
    foreach name {settle_rise_us settle_fall_us} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![measure::is_number $value]} {
            error "loadstep_post.tcl printed no $name for $folder"
        }
        dict set figures $name $value
    }
    return $figures
}

# Model values where they differ from the measured ones. The model scales gm and the tail
# current together with the pass current, by (1 + gm_per_a Ipass / gm), so its gm is the
# no-load end of the line through the two measured loads, and its i_rest is the light-load
# slew current taken back to that end. The share of the boost that reaches the gate is the
# sink under the input step less the sink at rest, both read at the light load.
proc model::model_values {parameters} {
    set gm [dict get $parameters gm_zero]
    set adaptive [expr {1.0 + [dict get $parameters gm_per_a] * [dict get $parameters pass_light] / $gm}]
    return [dict create gm $gm i_rest [expr {[dict get $parameters i_rest] / $adaptive}] \
        boost_sink [expr {[dict get $parameters step_sink] - [dict get $parameters i_rest]}]]
}

# Plusargs of the model. The DAC step is zero, so that the model's search leaves the residual
# offset of code 16, where the transistor deck holds its DAC.
proc model::plusargs {parameters} {
    set mapped [model_values $parameters]
    set values [dict create \
        vref [dict get $parameters vref] \
        ratio [dict get $parameters ratio] \
        cout [dict get $parameters cout] \
        cmiller [dict get $parameters cmiller] \
        cgate [dict get $parameters cgate] \
        gm [dict get $mapped gm] \
        rout [dict get $parameters rout] \
        i_rest [dict get $mapped i_rest] \
        boost_max [dict get $parameters boost_max] \
        boost_max_falling [dict get $parameters boost_max_falling] \
        boost_sink [dict get $mapped boost_sink] \
        amp_delay [dict get $parameters step_delay] \
        boost_trip [dict get $parameters boost_trip] \
        pass_k [dict get $parameters pass_k] \
        pass_vt [dict get $parameters pass_vt] \
        pass_vs [dict get $parameters pass_vs] \
        gm_per_a [dict get $parameters gm_per_a] \
        vos [dict get $parameters vos] \
        rdiv [dict get $parameters rdiv] \
        dac_step 0 \
        iload [dict get $parameters light]]
    return [lmap {name value} $values {format "+%s=%.6e" $name $value}]
}

# Runs

# Runs the load-step deck in folder; returns the undershoot read from its waveform and the
# one that the deck printed (mV)
proc model::transistor_step {folder header netlist} {
    variable root
    file mkdir $folder
    set deck [loadstep_deck $header $netlist [measure::read_text [file join $root benches loadstep.sp]] $folder]
    lassign [measure::simulate $folder loadstep $deck] text notes
    check_log "$text\n$notes"
    if {![regexp -line {^undershoot_mv\s*=\s*(\S+)} $text -> printed] || ![measure::is_number $printed]} {
        error "the transistor load step printed no undershoot_mv"
    }
    set data [measure::read_wrdata [file join $folder loadstep.dat] 1]
    set undershoot [undershoot [dict get $data time] [lindex [dict get $data values] 0]]
    return [list $undershoot $printed]
}

# Builds the model's load-step testbench and runs it in folder; returns the undershoot and
# the settling figures of benches/loadstep_post.tcl
proc model::run_model {folder parameters supply vlogic} {
    variable root
    variable model_files
    file mkdir $folder
    set sources [lmap path $model_files {file join $root $path}]
    foreach source $sources {
        if {![file isfile $source]} {
            error "missing source $source"
        }
    }
    set vvp [file join $folder model_loadstep.vvp]
    set log [file join $folder model.log]
    set data [file join $folder loadstep.dat]
    file delete -force $vvp $log $data
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed on the model:\n$message"
    }
    set arguments [list {*}[plusargs $parameters] +supply=$supply +logic=$vlogic +out=$data]
    set channel [open [file join $folder model.args] w]
    puts $channel [join $arguments \n]
    close $channel
    if {[catch {exec vvp -n $vvp {*}$arguments > $log 2>@1} message]} {
        error "vvp failed on the model ($message), see $log"
    }
    set text [measure::read_text $log]
    if {![regexp -line {^recorded = 1$} $text] || [regexp -line {(?i)^(FATAL|ERROR)} $text]} {
        error "the model's load step did not finish, see $log"
    }
    set wave [measure::read_wrdata $data 1]
    set undershoot [undershoot [dict get $wave time] [lindex [dict get $wave values] 0]]
    return [list $undershoot [settling $folder]]
}

proc model::main {} {
    variable root
    variable undershoot_tolerance

    set folder [measure::setting SIGNOFF_DIR]
    set header [measure::setting SIGNOFF_HEADER]
    set netlist_path [measure::setting SIGNOFF_NETLIST]
    set vlogic [measure::setting SIGNOFF_VLOGIC]
    set supply [measure::setting SIGNOFF_VDD]
    measure::check_number SIGNOFF_VLOGIC $vlogic
    measure::check_number SIGNOFF_VDD $supply
    set top_path [file join $root spice newslew.spice]
    set library "[measure::read_text $netlist_path]\n[measure::read_text $top_path]"
    set regulating [measure::read_text [file join $root benches lib regulating.spice]]

    set parameters [characterise $folder [list $header $netlist_path $top_path] $library $regulating $vlogic $supply]
    foreach {name value} [printed_parameters $parameters] {
        puts "$name = $value"
    }

    lassign [run_model [file join $folder model] $parameters $supply $vlogic] undershoot_model model_settling

    set transistor_folder [file join $folder transistor]
    lassign [transistor_step $transistor_folder $header $netlist_path] undershoot_transistor printed
    if {abs(1000 * $undershoot_transistor - $printed) > 1000 * $undershoot_tolerance} {
        error "the transistors' undershoot reads [format %.3f [expr {1000 * $undershoot_transistor}]] mV from the waveform, $printed mV in the deck"
    }
    set transistor_settling [settling $transistor_folder]

    puts "undershoot_model_mv = [format %.2f [expr {1000 * $undershoot_model}]]"
    puts "undershoot_transistor_mv = [format %.2f [expr {1000 * $undershoot_transistor}]]"
    puts "undershoot_error_pct = [format %.2f [error_pct $undershoot_model $undershoot_transistor]]"
    foreach name {settle_rise settle_fall} {
        puts "${name}_model_us = [dict get $model_settling ${name}_us]"
        puts "${name}_transistor_us = [dict get $transistor_settling ${name}_us]"
    }
}

# Parameters of the model from the three characterisation decks, in SI units
proc model::characterise {folder includes library regulating vlogic supply} {
    variable light
    variable heavy
    variable capacitance_frequency
    variable step

    lassign [measure::simulate $folder amplifier [amplifier_deck $includes $library $regulating]] text notes
    check_log "$text\n$notes"
    set values [results $text]
    set light_point [row $values point light 6]
    set heavy_point [row $values point heavy 6]
    lassign [amplifier [row $values input_response light 2] [row $values gate_impedance light 2]] gm_light conductance
    lassign [amplifier [row $values input_response heavy 2] [row $values gate_impedance heavy 2]] gm_heavy conductance_heavy
    if {$conductance <= 0} {
        error "the gate's conductance at the light load is [format %.3g $conductance] S, not positive"
    }
    lassign [adaptive $light $heavy $gm_light $gm_heavy] gm_zero gm_per_a
    lassign $light_point gate output feedback reference sense pass_light
    set pass_heavy [lindex $heavy_point 5]

    lassign [measure::simulate $folder core [core_deck $includes $library $light_point $folder $vlogic]] text notes
    check_log "$text\n$notes"
    results $text
    set ramps {}
    foreach name {rest boosted} {
        set data [measure::read_wrdata [file join $folder core_$name.dat] 3]
        lassign [dict get $data values] inputs gates boosts
        lappend ramps [lmap input $inputs current $gates boost $boosts {
            list [expr {$input - $reference}] $current $boost
        }]
    }
    set core [core_figures {*}$ramps]
    set data [measure::read_wrdata [file join $folder core_step.dat] 2]
    lassign [dict get $data values] gates boosts
    lassign $step size start edge length window
    set core [dict merge $core [step_figures [lmap time [dict get $data time] current $gates boost $boosts {
        list $time $current $boost
    }] $start $edge $window 1e-6]]

    lassign [measure::simulate $folder pass [pass_deck $includes $library $regulating $light_point $heavy_point $folder $supply]] text notes
    check_log "$text\n$notes"
    set values [results $text]
    set sweep [measure::read_wrdata [file join $folder pass_sweep.dat] 1]
    set gates [dict get $sweep time]
    set currents [lindex [dict get $sweep values] 0]
    set pass_middle [expr {sqrt($pass_light * $pass_heavy)}]
    set points [lmap current [list $pass_light $pass_middle $pass_heavy] {
        list [gate_at $gates $currents $current] $current
    }]
    lassign [pass_law $supply {*}$points] pass_k pass_vt pass_vs
    set omega [expr {2 * acos(-1) * $capacitance_frequency}]
    set capacitances [capacitances [dict get $values gate_drive] [dict get $values output_drive] $omega]

    return [dict merge $capacitances $core [dict create \
        vref $reference ratio [expr {$output / $feedback}] vos [expr {$reference - $feedback}] \
        gm $gm_light rout [expr {1.0 / $conductance}] gm_heavy $gm_heavy conductance_heavy $conductance_heavy \
        gm_zero $gm_zero gm_per_a $gm_per_a pass_k $pass_k pass_vt $pass_vt pass_vs $pass_vs \
        gate_light $gate gate_heavy [lindex $heavy_point 0] light $light \
        rdiv [expr {$output / ($pass_light - $light)}] \
        pass_light $pass_light pass_heavy $pass_heavy]]
}

# Printed parameters, in units that read at a glance
proc model::printed_parameters {parameters} {
    set lines {}
    dict for {key value} [model_values $parameters] {
        dict set parameters model_$key $value
    }
    foreach {name key scale digits} {
        ratio ratio 1 5
        rdiv_kohm rdiv 1e-3 4
        vos_mv vos 1e3 3
        gm_us gm 1e6 4
        gm_heavy_us gm_heavy 1e6 4
        gm_per_a_us_per_ma gm_per_a 1e3 4
        model_gm_us model_gm 1e6 4
        rout_mohm rout 1e-6 4
        conductance_heavy_ns conductance_heavy 1e9 4
        i_rest_ua i_rest 1e6 4
        i_rest_source_ua i_rest_source 1e6 4
        model_i_rest_ua model_i_rest 1e6 4
        slew_boosted_ua slew_boosted 1e6 4
        boost_max_ua boost_max 1e6 4
        boost_max_falling_ua boost_max_falling 1e6 4
        boost_trip_mv boost_trip 1e3 3
        step_sink_ua step_sink 1e6 4
        model_boost_sink_ua model_boost_sink 1e6 4
        step_delay_ns step_delay 1e9 3
        boost_delay_ns boost_delay 1e9 3
        pass_k_ma_per_v2 pass_k 1e3 4
        pass_vt_v pass_vt 1 4
        pass_vs_mv pass_vs 1e3 4
        cgate_pf cgate 1e12 4
        cmiller_pf cmiller 1e12 4
        cout_pf cout 1e12 4
        cdrain_gate_pf cdrain_gate 1e12 4
        gate_light_v gate_light 1 4
        gate_heavy_v gate_heavy 1 4
    } {
        lappend lines $name [format %.${digits}g [expr {$scale * [dict get $parameters $key]}]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
