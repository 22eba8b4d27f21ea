# Shared pieces of the datasheet plot scripts
source [file join [file dirname [file normalize [info script]]] .. .. benches lib measure.tcl]

namespace eval plot {
    variable corners {tt slow fast}
    variable colours {tt "#1f4e9c" slow "#2e8b3d" fast "#c0392b"}
    variable terminal {set terminal pngcairo size 640,400 font ",9" linewidth 1}
}

proc plot::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc plot::usage {text} {
    fail "usage: tclsh [file tail $::argv0] $text"
}

proc plot::need_file {path} {
    if {![file isfile $path]} {
        fail "$path is missing; run the bench first (see the Curves section of doc/datasheet.md)"
    }
    return $path
}

proc plot::colour {corner} {
    variable colours
    return [dict get $colours $corner]
}

# Inline data block for gnuplot, one row per list element
proc plot::datablock {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD\n"
}

# gnuplot reads the script on stdin and stops with an error status at the first bad line; its
# warnings pass through to stderr.
proc plot::run {script png} {
    variable terminal
    if {[auto_execok gnuplot] eq {}} {
        fail "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    file mkdir [file dirname $png]
    if {[catch {exec -ignorestderr gnuplot << "$terminal\nset output \"$png\"\n$script\nunset output\n"} message]} {
        fail "gnuplot failed for $png: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}

# Name = value lines of a bench or command log
proc plot::figures {path} {
    set channel [open [need_file $path] r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set result $name $value
    }
    return $result
}
