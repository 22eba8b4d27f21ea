# VOUT through the 0.5 -> 20 -> 0.5 mA load step (loadstep.dat) at tt, slow and fast
source [file join [file dirname [file normalize [info script]]] plot_lib.tcl]

lassign $argv bench_dir png_file title
if {$png_file eq {}} {
    plot::usage "LOADSTEP_DIR PNG \[TITLE\]   (LOADSTEP_DIR holds tt/, slow/ and fast/)"
}
if {$title eq {}} {
    set title "Load step 0.5 -> 20 -> 0.5 mA, 500 ns edges"
}

set script {}
foreach corner $plot::corners {
    set data [measure::read_wrdata [plot::need_file [file join $bench_dir $corner loadstep.dat]] 1]
    set rows {}
    foreach t [dict get $data time] v [lindex [dict get $data values] 0] {
        lappend rows [format "%.5f %.5f" [expr {$t * 1e6}] $v]
    }
    append script [plot::datablock $corner $rows]
}

# one plot command for all three panels
set curves [join [lmap corner $plot::corners {
    format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s"} $corner [plot::colour $corner] $corner
}] ", "]

append script [string map [list @TITLE@ $title @CURVES@ $curves] {
set multiplot title "@TITLE@"
set grid
set ylabel "VOUT (V)"
set yrange [1.5:2.1]
set ytics 1.5,0.1,2.1
set style rectangle fillcolor rgb "#eeeeee" fillstyle solid noborder

# whole step, load edges shaded
set lmargin at screen 0.10
set rmargin at screen 0.97
set tmargin at screen 0.92
set bmargin at screen 0.61
set xrange [0:20]
set xlabel "time (us)" offset 0,0.4
set object 1 rectangle from 5,graph 0 to 5.5,graph 1 behind
set object 2 rectangle from 12,graph 0 to 12.5,graph 1 behind
set key right top horizontal samplen 2 font ",8"
plot @CURVES@
unset key

# rising edge
set bmargin at screen 0.11
set tmargin at screen 0.46
set rmargin at screen 0.52
set xrange [4.8:7.3]
set xtics 0.5
set xlabel "time (us), load rising"
plot @CURVES@

# falling edge
set lmargin at screen 0.60
set rmargin at screen 0.97
set xrange [11.8:14.3]
set xlabel "time (us), load falling"
set ylabel ""
plot @CURVES@
unset multiplot
}]
plot::run $script $png_file
