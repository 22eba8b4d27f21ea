# Trim DAC transfer and DNL (dac.dat) of every mismatch sample at tt, slow and fast
source [file join [file dirname [file normalize [info script]]] plot_lib.tcl]

lassign $argv bench_dir png_file title
if {$png_file eq {}} {
    plot::usage "DAC_DIR PNG \[TITLE\]   (DAC_DIR holds <corner>_sample_<n>/dac.dat)"
}
if {$title eq {}} {
    set title "Trim DAC, differential output current"
}

set script {}
set transfers {}
set steps {}
set shift -0.2
foreach corner $plot::corners {
    set folders [lsort -dictionary [glob -nocomplain -directory $bench_dir -type d ${corner}_sample_*]]
    if {$folders eq {}} {
        plot::fail "no ${corner}_sample_* folder in $bench_dir; run the dac bench first"
    }

    # DNL of each step against the end-point LSB, as the bench computes it
    set transfer_rows {}
    set dnl_rows {}
    foreach folder $folders {
        set data [measure::read_wrdata [plot::need_file [file join $folder dac.dat]] 1]
        set codes [dict get $data time]
        set currents [lindex [dict get $data values] 0]
        if {[llength $currents] != 32} {
            plot::fail "[file join $folder dac.dat] holds [llength $currents] codes, not 32"
        }
        set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / 31.0}]
        foreach code $codes current $currents {
            lappend transfer_rows [format "%d %.4f" [expr {int($code)}] [expr {$current * 1e9}]]
            if {$code > 0} {
                set step [expr {($current - $previous) / $lsb - 1.0}]
                lappend dnl_rows [format "%.2f %.4f" [expr {$code + $shift}] $step]
            }
            set previous $current
        }

        # a blank line ends one sample's curve
        lappend transfer_rows {}
    }
    append script [plot::datablock transfer_$corner $transfer_rows]
    append script [plot::datablock dnl_$corner $dnl_rows]
    set colour [plot::colour $corner]
    lappend transfers "\$transfer_$corner using 1:2 with lines lw 1 lc rgb \"$colour\"\
        title \"$corner, [llength $folders] samples\""
    lappend steps "\$dnl_$corner using 1:2 with points pt 7 ps 0.3 lc rgb \"$colour\" notitle"
    set shift [expr {$shift + 0.2}]
}

append script [string map [list @TITLE@ $title @TRANSFERS@ [join $transfers ", "] \
        @STEPS@ [join $steps ", "]] {
set multiplot title "@TITLE@"
set grid
set xrange [-0.5:31.5]
set lmargin at screen 0.11
set rmargin at screen 0.97

# transfer
set tmargin at screen 0.92
set bmargin at screen 0.47
set format x ""
set xtics 0,4,31
set ylabel "I(Vfb) - I(Vfa) (nA)"
set yrange [-300:300]
set ytics -300,100,300
set key left top samplen 2 font ",8"
plot @TRANSFERS@

# DNL, the 0.5 LSB limit dashed
set tmargin at screen 0.45
set bmargin at screen 0.12
set format x "%g"
set xlabel "code (step from code - 1)" offset 0,0.4
set ylabel "DNL (LSB)"
set yrange [-0.6:0.6]
set ytics -0.5,0.25,0.5
set arrow 1 from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc rgb "#888888"
set arrow 2 from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc rgb "#888888"
unset key
plot @STEPS@
unset multiplot
}]
plot::run $script $png_file
