# Trimmed VOUT error of the trim bench's mismatch samples, a histogram per corner
source [file join [file dirname [file normalize [info script]]] plot_lib.tcl]

lassign $argv bench_dir png_file title
if {$png_file eq {}} {
    plot::usage "TRIM_DIR PNG \[TITLE\]   (TRIM_DIR holds <corner>_sample_<n>/command.log)"
}
if {$title eq {}} {
    set title "VOUT - 1.8 V after the DC trim search, 1 mA"
}

set supplies {2v3 3v3 5v5}
set bin 0.5
set lowest -5.0
set highest 5.0

set script {}
set panels {}
foreach corner $plot::corners {
    set logs [glob -nocomplain -directory $bench_dir -type d ${corner}_sample_*]
    if {$logs eq {}} {
        plot::fail "no ${corner}_sample_* folder in $bench_dir; run the trim bench first"
    }

    # counts per bin and supply; an error outside the axis stops the plot rather than vanish
    set counts [dict create]
    set worst 0.0
    set worst_untrimmed 0.0
    foreach folder $logs {
        set printed [plot::figures [file join $folder command.log]]
        foreach name [concat [lmap supply $supplies {set _ error_${supply}_mv}] untrimmed_mv] {
            if {![dict exists $printed $name] || ![measure::is_number [dict get $printed $name]]} {
                plot::fail "[file join $folder command.log] prints no $name"
            }
        }
        foreach supply $supplies {
            set error [dict get $printed error_${supply}_mv]
            if {$error < $lowest || $error >= $highest} {
                plot::fail "$error mV in [file join $folder command.log] is off the axis ($lowest to $highest mV)"
            }
            dict incr counts [expr {int(floor($error / $bin))}],$supply
            set worst [expr {max($worst, abs($error))}]
        }
        set worst_untrimmed [expr {max($worst_untrimmed, [dict get $printed untrimmed_mv])}]
    }

    # stacked bars: each row holds the running sums, drawn tallest first
    set rows {}
    set top 0
    for {set index [expr {int($lowest / $bin)}]} {$index < int($highest / $bin)} {incr index} {
        set sum 0
        set row [format %.3f [expr {($index + 0.5) * $bin}]]
        foreach supply $supplies {
            if {[dict exists $counts $index,$supply]} {
                incr sum [dict get $counts $index,$supply]
            }
            lappend row $sum
        }
        set top [expr {max($top, $sum)}]
        lappend rows [join $row]
    }
    append script [plot::datablock $corner $rows]
    lappend panels $corner [llength $logs] $top \
        [format "%s, %d samples: worst |error| %.2f mV, untrimmed up to %.1f mV" $corner [llength $logs] $worst $worst_untrimmed]
}

append script [string map [list @TITLE@ $title @BIN@ $bin @LOWEST@ $lowest @HIGHEST@ $highest] {
set multiplot title "@TITLE@"
set style fill solid 0.85 border lc rgb "#333333"
set boxwidth @BIN@
set xrange [@LOWEST@:@HIGHEST@]
set xtics 1
set grid ytics
set lmargin at screen 0.09
set rmargin at screen 0.97
set ylabel "samples" offset 1,0
set format x ""
}]

# one panel per corner, the VIN 5.5 V share on top
set height [expr {0.78 / [llength $plot::corners]}]
set position 0.90
set largest [tcl::mathfunc::max {*}[lmap {corner count top label} $panels {set top}]]
foreach {corner count top label} $panels {
    set bottom [expr {$position - $height + 0.03}]
    if {$corner eq [lindex $plot::corners end]} {
        append script "set format x \"%g\"\nset xlabel \"VOUT error (mV) at VIN 2.3, 3.3 and 5.5 V\" offset 0,0.4\n"
    }
    if {$corner eq [lindex $plot::corners 0]} {
        append script "set key right top vertical samplen 1 font \",8\"\n"
    } else {
        append script "unset key\n"
    }
    append script [format {
set tmargin at screen %.3f
set bmargin at screen %.3f
set yrange [0:%d]
set ytics 0,%d
set label 1 "%s" at graph 0.02, graph 0.86 left font ",8"
plot $%s using 1:4 with boxes lc rgb "#c0392b" title "VIN 5.5 V", \
     $%s using 1:3 with boxes lc rgb "#e59866" title "VIN 3.3 V", \
     $%s using 1:2 with boxes lc rgb "#1f4e9c" title "VIN 2.3 V"
} $position $bottom [expr {int(1.4 * $largest) + 1}] [expr {$largest > 12 ? 10 : 5}] $label $corner $corner $corner]
    set position [expr {$position - $height}]
}
append script "unset multiplot\n"
plot::run $script $png_file
