# Start-up of the whole circuit (system.dat): supplies, VOUT, trim code, comparator clock and ready
source [file join [file dirname [file normalize [info script]]] plot_lib.tcl]

lassign $argv data_file png_file title
if {$png_file eq {}} {
    plot::usage "SYSTEM_DAT PNG \[TITLE\]"
}
if {$title eq {}} {
    set title "Newslew start-up"
}
set data [measure::read_wrdata [plot::need_file $data_file] 10]
set times [dict get $data time]
lassign [dict get $data values] vsrc vout ready comp_clk trim4 trim3 trim2 trim1 trim0 vddl

# one row every 20 ns; every logic line is read against half of the final logic rail
set threshold [expr {[lindex $vddl end] / 2.0}]
set rows {}
set next 0.0
foreach t $times vin $vsrc v $vout logic $vddl rdy $ready clk $comp_clk \
        b4 $trim4 b3 $trim3 b2 $trim2 b1 $trim1 b0 $trim0 {
    if {$t < $next} {
        continue
    }
    set next [expr {$t + 20e-9}]
    set code 0
    foreach bit [list $b4 $b3 $b2 $b1 $b0] {
        set code [expr {2 * $code + ($bit > $threshold)}]
    }
    lappend rows [format "%.4f %.4f %.4f %.4f %d %d %d" [expr {$t * 1e6}] $vin $logic $v $code \
        [expr {$rdy > $threshold}] [expr {$clk > $threshold}]]
}

set script [plot::datablock system $rows]
append script [string map [list @TITLE@ $title] {
set multiplot title "@TITLE@"
set lmargin 8
set rmargin 3
set grid
set xrange [0:*]

# supplies and output
set tmargin at screen 0.92
set bmargin at screen 0.45
set format x ""
set ylabel "V"
set yrange [-0.2:3.6]
set ytics 0,0.5,3.5
set key left top Left reverse box opaque samplen 2 width 1 font ",8"
plot $system using 1:2 with lines lw 1.5 lc rgb "#555555" title "VIN", \
     $system using 1:3 with lines lw 1.5 lc rgb "#d68910" title "VDDL", \
     $system using 1:4 with lines lw 2 lc rgb "#1f4e9c" title "VOUT"

# trim code
set tmargin at screen 0.43
set bmargin at screen 0.25
set ylabel "trim code"
set yrange [0:31]
set ytics 0,8,31
unset key
plot $system using 1:5 with steps lw 1.5 lc rgb "#7d3c98"

# logic lanes
set tmargin at screen 0.23
set bmargin at screen 0.10
set format x "%g"
set xlabel "time (us)" offset 0,0.5
set ylabel ""
set yrange [-0.3:3.0]
set ytics ("comp\\_clk" 0.4, "ready" 2.0)
set grid noytics
unset key
plot $system using 1:($7 * 0.8) with lines lw 1 lc rgb "#333333", \
     $system using 1:($6 * 0.8 + 1.6) with lines lw 1.5 lc rgb "#2e8b3d"
unset multiplot
}]
plot::run $script $png_file
