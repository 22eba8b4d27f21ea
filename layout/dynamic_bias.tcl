# dynamic_bias layout: generator devices in rows, wired through channels

drc off
snap internal

# start from an empty cell: a dynamic_bias.mag left in this folder would otherwise be loaded
file delete -force dynamic_bias.mag
load dynamic_bias -force

set grid 200.0
proc um {value} { return [expr {round($value * $::grid)}] }

proc paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# device cells, with the half widths of their diffusion
set cells [dict create]
set half_widths [dict create]
set diff_offsets [dict create]
proc device_cell {type w l nf flip} {
    set key "$type/$w/$l/$nf/$flip"
    if {![dict exists $::cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
            w $w l $l nf $nf guard 0 botc $flip topc [expr {!$flip}]]
        load $cell
        select top cell
        select clear
        select area [dict get {nfet mvndiff pfet mvpdiff} $type]
        set diff [select bbox]
        load dynamic_bias
        dict set ::cells $key $cell
        dict set ::half_widths $cell [expr {([lindex $diff 2] - [lindex $diff 0]) / 2.0 / $::grid}]
        # the generator centres the cell, not the diffusion, when only one gate contact is drawn
        dict set ::diff_offsets $cell [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0 / $::grid}]
    }
    return [dict get $::cells $key]
}

load dynamic_bias

# Rows, bottom to top. A device is {name type w l nf gate {stripe nets left to right}}.
# Each row has its source/drain channel below it and its gate channel above it. A terminal
# drops a metal1 stub onto its net's metal2 track in the channel, and a metal3 trunk a net
# joins the tracks of all channels.
set rows {
    nbias {substrate {
        {XMT0 nfet 2 4 1 ib_dyn {stail vss}}
        {XMT1 nfet 2 4 1 ib_dyn {vss stail}}
        {XMR0 nfet 2 4 1 ib_dyn {vlp vss}}
        {XMT2 nfet 2 4 1 ib_dyn {vss stail}}
        TAP
        {XMB0 nfet 2 4 1 ib_dyn {ib_dyn vss}}
        TAP
        {XMT3 nfet 2 4 1 ib_dyn {stail vss}}
        {XMR1 nfet 2 4 1 ib_dyn {vss vlp}}
        {XMT4 nfet 2 4 1 ib_dyn {vss stail}}
        {XMT5 nfet 2 4 1 ib_dyn {stail vss}}
    }}
    nboost {substrate {
        {XMBMA nfet 4 1 1 bsum {bp vss}}
        {XMBD nfet 4 1 1 bsum {vss bsum}}
        {XMBT nfet 4 1 1 bsum {boost_tail vss}}
        {XMBMB nfet 4 1 1 bsum {vss bp}}
        {XMBL nfet 1 4 1 ib_dyn {vss bsum}}
    }}
    sense {isolated {
        {XDL nfet 8 1 1 stail {stail stail}}
        {XMS1A nfet 8 1 1 inp {d1 stail}}
        {XMS2A nfet 8 1 1 inn {stail d2}}
        {XMS2B nfet 8 1 1 inn {d2 stail}}
        {XMS1B nfet 8 1 1 inp {stail d1}}
        {XDR nfet 8 1 1 stail {stail stail}}
    }}
    pload {nwell {
        {XMPR pfet 0.5 2 1 vlp {vin vlp}}
        TAP
        {XML1B pfet 0.5 2 1 vlp {vin d1}}
        {XML1A pfet 0.5 2 1 vlp {d1 vin}}
        {XM6 pfet 2 0.5 1 d1 {limf bsum}}
        TAP
        {XM7 pfet 2 0.5 1 d2 {bsum lim}}
        {XML2A pfet 0.5 2 1 vlp {vin d2}}
        {XML2B pfet 0.5 2 1 vlp {d2 vin}}
    }}
    pboost {nwell {
        {XMBPA pfet 4 2 1 bp {bp vin}}
        {XMBFA pfet 4 2 1 bp {vin boost_fold_a}}
        TAP
        {XMBFB pfet 4 2 1 bp {boost_fold_b vin}}
        {XMBPB pfet 4 2 1 bp {vin bp}}
    }}
    plim {nwell {
        {XMLIMF pfet 2.5 1 1 vlp {vin limf}}
        {XMLIM pfet 10 1 3 vlp {vin lim vin lim}}
    }}
}

set flipped_rows {sense}
# The sense row is moved 12 um right, towards the load row's d2 end: d2 then carries 7.3 fF of
# wiring against 9.0 fF with no offset, and each femtofarad on d2 costs about 1.5 mV of
# load-step undershoot.
set row_offsets {sense 12.0}
set device_gap 0.8
set track_pitch 0.8
set track_width 0.37
set stub_width 0.23
set row_gap 2.0
set tap_width 1.0

# nets in each channel, in first-use order
proc channel_nets {devices which} {
    set nets {}
    foreach device $devices {
        if {$device eq "TAP"} continue
        lassign $device name type w l nf gate stripes
        set list [expr {$which eq "gate" ? [list $gate] : $stripes}]
        foreach net $list {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

# Track order, nearest the row first: the fast nodes get the shortest stubs, d1 and d2 ahead
# of the others, with another net between them to keep their coupling down.
proc nearest_first {nets} {
    set fast {}
    set slow {}
    foreach net {d1 d2 bsum bp lim limf} {
        if {$net in $nets} { lappend fast $net }
    }
    foreach net $nets {
        if {$net ni $fast} { lappend slow $net }
    }
    set order {}
    foreach net $fast {
        lappend order $net
        if {$net eq "d1" && "d2" in $fast && [llength $slow] > 0} {
            lappend order [lindex $slow 0]
            set slow [lrange $slow 1 end]
        }
    }
    return [concat $order $slow]
}

# a tap stripe on the row's body net, with its stub down to the source/drain channel
proc draw_tap {kind x0 y0 height track_y} {
    set x1 [expr {$x0 + $::tap_width}]
    set y1 [expr {$y0 + $height}]
    set net [dict get {substrate vss isolated stail nwell vin} $kind]
    paint_box [dict get {substrate mvpsd isolated mvpsd nwell mvnsd} $kind] $x0 $y0 $x1 $y1
    paint_box [dict get {substrate mvpsc isolated mvpsc nwell mvnsc} $kind] \
        [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    paint_box locali [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    paint_box viali [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
    set center [expr {($x0 + $x1) / 2.0}]
    paint_box metal1 [expr {$x0 + 0.2}] [expr {min($track_y - 0.15, $y0 + 0.2)}] \
        [expr {$x1 - 0.2}] [expr {max($track_y + 0.15, $y1 - 0.2)}]
    draw_via1 $center $track_y
    add_track_point $net $track_y $center
}

proc draw_via1 {x y} {
    paint_box metal1 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set tracks [dict create]
set y 0.0
set x_start 3.0
set row_boxes {}

proc add_track_point {net y x} {
    dict lappend ::tracks "$net $y" $x
}

foreach {row_name row_spec} $rows {
    lassign $row_spec kind devices

    set wmax 0
    foreach device $devices {
        if {$device ne "TAP"} { set wmax [expr {max($wmax, [lindex $device 2])}] }
    }

    # the substrate or well tap gets its own stripe on the left of the row
    set tap_net [dict get {substrate vss isolated stail nwell vin} $kind]
    set sd_nets [channel_nets $devices sd]
    if {[lsearch -exact $sd_nets $tap_net] < 0} { lappend sd_nets $tap_net }
    if {$kind eq "isolated"} { lappend sd_nets vin }
    set sd_nets [nearest_first $sd_nets]
    set gate_nets [nearest_first [channel_nets $devices gate]]

    # The source/drain channel is below the row and the gate channel above it, or the other
    # way round in a flipped row. Tracks are listed nearest the row first.
    set flip [expr {$row_name in $flipped_rows}]
    set below [expr {$flip ? $gate_nets : $sd_nets}]
    set above [expr {$flip ? $sd_nets : $gate_nets}]
    set channel_bottom $y
    set row_bottom [expr {$y + 0.8 + [llength $below] * $track_pitch + 0.6}]
    set row_top [expr {$row_bottom + $wmax + 0.6}]
    set below_y [dict create]
    set above_y [dict create]
    for {set i 0} {$i < [llength $below]} {incr i} {
        dict set below_y [lindex $below $i] [expr {$row_bottom - 1.4 - $i * $track_pitch}]
    }
    for {set i 0} {$i < [llength $above]} {incr i} {
        dict set above_y [lindex $above $i] [expr {$row_top + 0.4 + $i * $track_pitch}]
    }
    set sd_track_y [expr {$flip ? $above_y : $below_y}]
    set gate_track_y [expr {$flip ? $below_y : $above_y}]

    # devices
    set x $x_start
    if {[dict exists $row_offsets $row_name]} { set x [expr {$x + [dict get $row_offsets $row_name]}] }
    set tap_x0 $x
    set tap_x1 [expr {$x + $tap_width}]
    set x [expr {$tap_x1 + 1.0}]
    set row_right $x
    set gate_stubs {}
    foreach device $devices {
        if {$device eq "TAP"} {
            draw_tap $kind $x $row_bottom $wmax [dict get $sd_track_y $tap_net]
            set x [expr {$x + $tap_width + $device_gap}]
            continue
        }
        lassign $device name type w l nf gate stripes
        set cell [device_cell $type $w $l $nf $flip]
        set half [dict get $half_widths $cell]
        set cx [expr {$x + $half}]
        set cy [expr {$row_bottom + $w / 2.0}]
        set oy [expr {$cy - [dict get $diff_offsets $cell]}]
        box [um $cx] [um $oy] [um $cx] [um $oy]
        getcell $cell child 0 0
        identify $name

        # stripes: metal1 stubs to their tracks
        set pitch [expr {$l + 0.29}]
        set edge [expr {$flip ? $cy + $w / 2.0 - 0.1 : $cy - $w / 2.0 + 0.1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set net [lindex $stripes $k]
            set ty [dict get $sd_track_y $net]
            paint_box metal1 [expr {$sx - $stub_width / 2}] [expr {min($ty - 0.15, $edge)}] \
                [expr {$sx + $stub_width / 2}] [expr {max($ty + 0.15, $edge)}]
            draw_via1 $sx $ty
            add_track_point $net $ty $sx
        }

        # gate pads of every finger, joined on metal1
        set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
        set last [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
        lassign [dict get {nfet {0.16 0.39} pfet {0.205 0.435}} $type] pad_near pad_far
        if {$flip} {
            set pad_y0 [expr {$cy - $w / 2.0 - $pad_far}]
            set pad_y1 [expr {$cy - $w / 2.0 - $pad_near}]
            lappend gate_stubs [list $gate $cx $pad_y1]
        } else {
            set pad_y0 [expr {$cy + $w / 2.0 + $pad_near}]
            set pad_y1 [expr {$cy + $w / 2.0 + $pad_far}]
            lappend gate_stubs [list $gate $cx $pad_y0]
        }
        paint_box metal1 [expr {$first - 0.1}] $pad_y0 [expr {$last + 0.1}] $pad_y1

        set x [expr {$cx + $half + $device_gap}]
        set row_right $x
    }

    # taps at both ends of the row
    set tap_y0 $row_bottom
    set tap_y1 [expr {$row_bottom + $wmax}]
    draw_tap $kind $tap_x0 $row_bottom $wmax [dict get $sd_track_y $tap_net]
    draw_tap $kind $row_right $row_bottom $wmax [dict get $sd_track_y $tap_net]
    set row_right [expr {$row_right + $tap_width + 0.6}]

    # gate stubs
    foreach stub $gate_stubs {
        lassign $stub net gx gy
        set ty [dict get $gate_track_y $net]
        paint_box metal1 [expr {$gx - $stub_width / 2}] [expr {min($gy, $ty - 0.15)}] \
            [expr {$gx + $stub_width / 2}] [expr {max($gy, $ty + 0.15)}]
        draw_via1 $gx $ty
        add_track_point $net $ty $gx
    }
    set y [expr {$row_top + 0.4 + [llength $above] * $track_pitch + $row_gap}]

    lappend row_boxes [list $kind $channel_bottom $row_bottom $row_top $tap_x0 $row_right]

    # deep n-well under the sense row, its n-well ring on VIN, and the p-well inside it; the
    # next n-well must stay 4.5 um away
    if {$kind eq "isolated"} {
        set dx0 [expr {$tap_x0 - 2.0}]
        set dy0 [expr {$row_bottom - 2.0}]
        set dx1 [expr {$row_right + 1.5}]
        set dy1 [expr {$row_top + 1.5}]
        paint_box dnwell $dx0 $dy0 $dx1 $dy1
        paint_box nwell [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
        box [um [expr {$dx0 + 1.1}]] [um [expr {$dy0 + 1.1}]] [um [expr {$dx1 - 1.1}]] [um [expr {$dy1 - 1.1}]]
        erase nwell
        paint pwell

        set rx [expr {$dx0 - 0.5 + 0.8}]
        paint_box mvnsd [expr {$rx - 0.3}] $tap_y0 [expr {$rx + 0.3}] $tap_y1
        paint_box mvnsc [expr {$rx - 0.1}] [expr {$tap_y0 + 0.2}] [expr {$rx + 0.1}] [expr {$tap_y1 - 0.2}]
        paint_box locali [expr {$rx - 0.2}] [expr {$tap_y0 + 0.1}] [expr {$rx + 0.2}] [expr {$tap_y1 - 0.1}]
        paint_box viali [expr {$rx - 0.1}] [expr {$tap_y0 + 0.25}] [expr {$rx + 0.1}] [expr {$tap_y1 - 0.25}]
        set ty [dict get $sd_track_y vin]
        paint_box metal1 [expr {$rx - 0.15}] [expr {min($ty - 0.15, $tap_y0 + 0.2)}] \
            [expr {$rx + 0.15}] [expr {max($ty + 0.15, $tap_y1 - 0.2)}]
        draw_via1 $rx $ty
        add_track_point vin $ty $rx
        set y [expr {max($y, $dy1 + 0.5 + 5.0)}]
    }
}

# wells: one n-well a PMOS row; the sense row sits in a deep n-well ringed by n-well
foreach row $row_boxes {
    lassign $row kind channel_bottom row_bottom row_top x0 x1
    if {$kind eq "nwell"} {
        paint_box nwell [expr {$x0 - 0.5}] [expr {$row_bottom - 0.5}] [expr {$x1 + 0.2}] [expr {$row_top + 0.1}]
    }
}

# metal3 trunks, one a net, each near the middle of its own terminals to keep the fast nodes
# (d1, d2, bsum, bp) short
set ports {inp inn boost_tail boost_fold_a boost_fold_b ib_dyn vin vss}
set trunks [dict create]
foreach key [lsort [dict keys $tracks]] {
    lassign $key net ty
    dict lappend trunks $net $ty
}
set used_x {}
proc trunk_free {x} {
    foreach used $::used_x {
        if {abs($used - $x) < 2.4} { return 0 }
    }
    return 1
}
foreach net [lsort [dict keys $trunks]] {
    set ys [lsort -real [dict get $trunks $net]]
    set all_x {}
    foreach ty $ys { lappend all_x {*}[dict get $tracks "$net $ty"] }
    set target [expr {round(([tcl::mathop::+ {*}$all_x] / [llength $all_x]) * 10) / 10.0}]
    for {set step 0} {1} {incr step} {
        set trunk_x [expr {$target + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.4}]
        if {[trunk_free $trunk_x]} break
    }
    lappend used_x $trunk_x

    paint_box metal3 [expr {$trunk_x - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$trunk_x + 0.2}] [expr {[lindex $ys end] + 0.4}]
    foreach ty $ys {
        set xs [lsort -real [dict get $tracks "$net $ty"]]
        set left [expr {min($trunk_x - 0.2, [lindex $xs 0] - 0.15)}]
        set right [expr {max($trunk_x + 0.2, [lindex $xs end] + 0.15)}]
        paint_box metal2 $left [expr {$ty - $track_width / 2}] $right [expr {$ty + $track_width / 2}]
        paint_box via2 [expr {$trunk_x - 0.16}] [expr {$ty - 0.16}] [expr {$trunk_x + 0.16}] [expr {$ty + 0.16}]
    }
    box [um [expr {$trunk_x - 0.2}]] [um [lindex $ys 0]] [um [expr {$trunk_x + 0.2}]] [um [lindex $ys 0]]
    label $net FreeSans 0 0 0 0 center metal3
    if {$net in $ports} { port make }
}

gds write dynamic_bias.gds
quit -noprompt
