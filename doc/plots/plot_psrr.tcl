# Supply rejection against frequency at 20 mA (psrr.dat) at tt, slow and fast
source [file join [file dirname [file normalize [info script]]] plot_lib.tcl]

lassign $argv bench_dir png_file title
if {$png_file eq {}} {
    plot::usage "PSRR_DIR PNG \[TITLE\]   (PSRR_DIR holds tt/, slow/ and fast/)"
}
if {$title eq {}} {
    set title "Supply rejection, VIN to VOUT, 20 mA"
}

set script {}
set curves {}
foreach corner $plot::corners {
    set data [measure::read_wrdata [plot::need_file [file join $bench_dir $corner psrr.dat]] 1]
    set rows [lmap f [dict get $data time] r [lindex [dict get $data values] 0] {format "%.6g %.4f" $f $r}]
    append script [plot::datablock $corner $rows]
    lappend curves [format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s"} \
        $corner [plot::colour $corner] $corner]
}

append script [string map [list @TITLE@ $title @CURVES@ [join $curves ", "]] {
set title "@TITLE@"
set logscale x
set xrange [1e3:1e7]
set format x "10^{%T}"
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set yrange [-10:80]
set ytics -10,10,80
set grid
set key right top samplen 3

# the 25 dB minimum holds at 100 kHz
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lw 1 lc rgb "#888888"
set object 1 circle at 1e5, 25 size screen 0.008 fillstyle empty lw 1.5 fc rgb "#000000" front
set label 1 "25 dB minimum at 100 kHz" at 1e5, 25 offset -1.5, -1.2 right font ",8"
plot @CURVES@
}]
plot::run $script $png_file
