# Loop gain magnitude and phase at 0 and 20 mA (loop_0ma.dat, loop_20ma.dat) at tt, slow and fast
source [file join [file dirname [file normalize [info script]]] plot_lib.tcl]

lassign $argv bench_dir png_file title
if {$png_file eq {}} {
    plot::usage "LOOP_DIR PNG \[TITLE\]   (LOOP_DIR holds tt/, slow/ and fast/)"
}
if {$title eq {}} {
    set title "Loop gain, loop broken at the amplifier's feedback input"
}

set script {}
set magnitudes {}
set phases {}
foreach corner $plot::corners {
    set printed [plot::figures [file join $bench_dir $corner run.log]]
    foreach load {0ma 20ma} dash {1 2} {
        set path [plot::need_file [file join $bench_dir $corner loop_$load.dat]]
        set data [measure::read_wrdata $path 2]
        lassign [dict get $data values] magnitude phase
        set rows [lmap f [dict get $data time] m $magnitude p $phase {format "%.6g %.4f %.3f" $f $m $p}]
        append script [plot::datablock ${corner}_$load $rows]

        set label "$corner, [string map {ma { mA}} $load]"
        set style "with lines lw 1.5 dt $dash lc rgb \"[plot::colour $corner]\""
        lappend magnitudes "\$${corner}_$load using 1:2 $style title \"$label\""
        lappend phases "\$${corner}_$load using 1:3 $style notitle"

        # the bench's own crossover and margin as a dot on each curve
        if {[dict exists $printed ugf_${load}_hz]} {
            set crossing [format "%s 0 %s" [dict get $printed ugf_${load}_hz] \
                [expr {[dict get $printed pm_${load}_deg] - 180}]]
            append script [plot::datablock crossing_${corner}_$load [list $crossing]]
            set dot "with points pt 7 ps 0.7 lc rgb \"[plot::colour $corner]\" notitle"
            lappend magnitudes "\$crossing_${corner}_$load using 1:2 $dot"
            lappend phases "\$crossing_${corner}_$load using 1:3 $dot"
        }
    }
}

lappend magnitudes {NaN with points pt 7 ps 0.7 lc rgb "#333333" title "0 dB crossing"}

append script [string map [list @TITLE@ $title @MAGNITUDES@ [join $magnitudes ", "] \
        @PHASES@ [join $phases ", "]] {
set multiplot title "@TITLE@"
set logscale x
set xrange [0.1:1e8]
set format x "10^{%T}"
set grid
set lmargin at screen 0.10
set rmargin at screen 0.80
set key at screen 0.99, screen 0.88 right top samplen 3 font ",8"

# magnitude
set tmargin at screen 0.92
set bmargin at screen 0.53
set format x ""
set ylabel "gain (dB)"
set yrange [-80:120]
set ytics -80,40,120
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lw 1 lc rgb "#888888"
plot @MAGNITUDES@
unset arrow 1

# phase; the margin is the height of the dot above -180 degrees
set tmargin at screen 0.51
set bmargin at screen 0.12
set format x "10^{%T}"
set xlabel "frequency (Hz)" offset 0,0.4
set ylabel "phase (deg)"
set yrange [-360:0]
set ytics -360,90,0
set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead lw 1 lc rgb "#888888"
plot @PHASES@
unset multiplot
}]
plot::run $script $png_file
