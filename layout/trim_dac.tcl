# Newslew trim DAC: one common-centroid array of sink units, switches and inverters below it

# unit array, top row first: bit number, R reference diode, D dummy.
# Every group has its centroid on the centre cell, which bit 0 takes.
set grid {
    {4 4 4 3 4 R D}
    {3 4 R 4 R 4 4}
    {R 3 R 2 D 3 R}
    {2 D 1 0 1 R 2}
    {R 3 R 2 D 3 R}
    {4 4 R 4 R 4 3}
    {D R 4 3 4 4 4}
}
set unit_w 6
set unit_l 8
set pitch_x 9.4
set pitch_y 7.3

# Substrate taps run between these rows and the next as well, because no diffusion may sit
# more than 15 um from a tap (latch-up rule LU.2). Each such gap is wider by tap_gap.
set tapped_rows {1 4}
set tap_gap 1.0

# switch slices, one per bit: name, type, w, drain, gate, source
proc slice {bit} {
    return [list \
        XA$bit  n 1   fold_a     trim$bit   sink$bit \
        XB$bit  n 1   fold_b     trim${bit}b sink$bit \
        XIN$bit n 0.5 trim${bit}b trim$bit   vss \
        XIP$bit p 1   trim${bit}b trim$bit   vddl]
}
set switch_l 0.5
set switch_pitch 3.4

# metal2 tracks over each array row, bottom up, then the vertical metal3 buses, left to right
set row_nets {vss sink0 sink1 sink2 sink3 sink4 ib_dac}
set row_track_pitch 0.85
set bus_nets {ib_dac gline sink4 sink3 sink2 sink1 sink0 vss}
set channel_nets {fold_a fold_b sink0 sink1 sink2 sink3 sink4 trim0 trim1 trim2 trim3 trim4
                  trim0b trim1b trim2b trim3b trim4b ib_dac gline vddl}
set channel_pitch 0.8

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# One device from the kit's generator, centred on its bounding box at x y. The gate contact
# is on top (up 1) or below (up 0). Returns the diffusion's bottom and top.
set count 0
proc device {type w l x y up} {
    global count
    incr count
    set topc $up
    set botc [expr {1 - $up}]
    if {$type eq "n"} {
        set half_x [expr {$l / 2.0 + 0.29}]
        set half_y [expr {$w / 2.0 + 0.285}]
        set shift 0.155
        box values [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
            [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M$count w $w l $l nf 1 guard 0 \
            topc $topc botc $botc full_metal 1 viasrc 100 viadrn 100 viagate 100
    } else {
        # the generator adds its own n-well, so the box is wider and taller here
        set shift 0.18
        box values [um [expr {$x - $l / 2.0 - 0.47}]] [um [expr {$y - $w / 2.0 - 0.49}]] \
            [um [expr {$x - $l / 2.0 - 0.47}]] [um [expr {$y - $w / 2.0 - 0.49}]]
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 M$count w $w l $l nf 1 guard 0 \
            topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100
    }
    set centre [expr {$up ? $y - $shift : $y + $shift}]
    return [list [expr {$centre - $w / 2.0}] [expr {$centre + $w / 2.0}]]
}

# x of the source (left) and drain (right) contact strips
proc strip {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.145)}] }

# start from an empty cell: a .mag left from an earlier run would be read back in
drc off
file delete -force trim_dac.mag
load trim_dac
box values 0 0 0 0

# array plan
set rows [llength $grid]
set columns [llength [lindex $grid 0]]
set x0 7.5
set y0 0.0
set side_dummy_x [expr {$unit_l / 2.0 + 0.29 + 0.82 + 0.79}]
set end_dummy_y [expr {$unit_w / 2.0 + 0.285 + 0.73 + 0.785}]
set array_left [expr {$x0 - $side_dummy_x - 0.79}]
set array_right [expr {$x0 + ($columns - 1) * $pitch_x + $side_dummy_x + 0.79}]
set bus_left [expr {$array_right + 1.5}]
foreach net $bus_nets {
    set bus($net) [expr {$bus_left + [lsearch $bus_nets $net] * 1.0}]
}
set row_track_bottom [expr {-$unit_w / 2.0 - 0.155 + 0.305}]
set gate_line [expr {$unit_w / 2.0 + 0.12}]

# row centres
set y $y0
for {set r 0} {$r < $rows} {incr r} {
    lappend row_y $y
    set y [expr {$y + $pitch_y + ($r in $tapped_rows ? $tap_gap : 0)}]
}
set last_y [lindex $row_y end]

# rows of units, each between two short dummies
for {set r 0} {$r < $rows} {incr r} {
    set y [lindex $row_y $r]
    set line [lindex $grid [expr {$rows - 1 - $r}]]
    foreach net $row_nets {
        set track($net) [expr {$y + $row_track_bottom + [lsearch $row_nets $net] * $row_track_pitch}]
    }
    set gate_y [expr {$y + $gate_line}]

    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        set kind [lindex $line $c]
        device n $unit_w $unit_l $x $y 1
        set source [strip $x $unit_l -1]
        set drain [strip $x $unit_l 1]
        stack $source $track(vss) 1 2
        if {$kind eq "D"} {
            stack $drain $track(vss) 1 2
            rect metal1 [expr {$source - 0.115}] [expr {$gate_y - 0.5}] [expr {$source + 0.245}] [expr {$gate_y + 0.115}]
            continue
        }
        if {$kind eq "R"} { set net ib_dac } else { set net sink$kind }
        stack $drain $track($net) 1 2
        stack $x $gate_y 1 2
    }

    # The short devices at the row ends are the gate line's pull-down diodes. They keep the
    # shape and place of end dummies, so the units still see the same neighbours.
    set left_end [expr {$x0 - $side_dummy_x}]
    foreach x [list $left_end [expr {$x0 + ($columns - 1) * $pitch_x + $side_dummy_x}]] {
        device n $unit_w 1 $x $y 1
        stack [strip $x 1 -1] $track(vss) 1 2
        rect metal1 $x [expr {$gate_y - 0.5}] [expr {[strip $x 1 1] + 0.115}] [expr {$gate_y + 0.115}]
        stack $x $gate_y 1 2
    }

    # row tracks and the gate line, out to the buses
    set left [expr {$x0 - $side_dummy_x - 0.9}]
    foreach net $row_nets {
        rect metal2 $left [expr {$track($net) - 0.25}] [expr {$bus($net) + 0.25}] [expr {$track($net) + 0.25}]
        stack $bus($net) $track($net) 2 3
    }
    rect metal2 [expr {$left_end - 0.25}] [expr {$gate_y - 0.25}] [expr {$bus(gline) + 0.25}] [expr {$gate_y + 0.25}]
    stack $bus(gline) $gate_y 2 3

    # tap in the wider gap, metal1 only past the gate contacts
    if {$r in $tapped_rows} {
        set tap_at [expr {$y + $unit_w / 2.0 + 0.285 + 0.55}]
        tap p $array_left [expr {$bus(vss) + 0.5}] $tap_at
        stack $bus(vss) $tap_at 1 3
    }
}

# narrow dummies above and below the array, tied to a substrate tap each
set top_y [expr {$last_y + $end_dummy_y}]
set bottom_y [expr {$y0 - $end_dummy_y}]
foreach {y up} [list $top_y 1 $bottom_y 0] {
    set sign [expr {$up ? 1 : -1}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        device n 1 $unit_l $x $y $up
        foreach side {-1 1} {
            set s [strip $x $unit_l $side]
            rect metal1 [expr {$s - 0.115}] [expr {$y + $sign * 0.2}] [expr {$s + 0.115}] [expr {$y + $sign * 0.735}]
        }
    }
    set tap_at [expr {$y + $sign * 1.6}]
    set tap_y($up) $tap_at
    tap p $array_left [expr {$bus(vss) + 0.5}] $tap_at
    rect metal1 [expr {$x0 - 4.6}] [expr {$y + $sign * 0.505}] [expr {$x0 + ($columns - 1) * $pitch_x + 4.6}] $tap_at
    stack $bus(vss) $tap_at 1 3
}

# switch and inverter rows: NMOS under the bottom tap, the channel, PMOS above the vddl tap
set nmos_y [expr {$tap_y(0) - 0.3 - 0.8 - 0.655}]
set channel_top [expr {$nmos_y - 2.0}]
foreach net $channel_nets {
    set channel($net) [expr {$channel_top - [lsearch $channel_nets $net] * $channel_pitch}]
}
set channel_bottom [expr {$channel_top - ([llength $channel_nets] - 1) * $channel_pitch}]
set pmos_y [expr {$channel_bottom - 2.0}]
set vddl_y [expr {$pmos_y - 0.68 - 0.8 - 0.3}]

set pins [dict create]
proc pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

set x [expr {$x0 - 3.0}]
set switch_right $x
set row_devices {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend row_devices {*}[slice $bit]
}
foreach finger {0 1 2 3} {
    lappend row_devices XMH_$finger n 1 vddl ib_dac gline
}
lappend row_devices XPC p 1 ib_dac ib_dac vddl
set lengths {XPC 4}
foreach {name type w drain gate source} $row_devices {
    # a longer device moves the row on by its extra length, half before and half after it
    set l [expr {[dict exists $lengths $name] ? [dict get $lengths $name] : $switch_l}]
    set extra [expr {($l - $switch_l) / 2.0}]
    set x [expr {$x + $extra}]

    if {$type eq "n"} {
        lassign [device n $w $l $x $nmos_y 0] bottom top
        set gate_pad [expr {$bottom - 0.39 - 0.35}]
    } else {
        set x [expr {$x - $switch_pitch}]
        lassign [device p $w $l $x $pmos_y 1] bottom top
        set gate_pad [expr {$top + 0.39 + 0.35}]
    }
    set middle [expr {($bottom + $top) / 2.0}]
    set xs [strip $x $l -1]
    set xd [strip $x $l 1]

    # gate
    rect metal1 [expr {$x - 0.25}] $gate_pad [expr {$x + 0.25}] \
        [expr {$type eq "n" ? $bottom - 0.2 : $top + 0.25}]
    stack $x $gate_pad 1 2
    pin $gate $x $gate_pad

    # source to its rail, or out to a pin
    if {$source eq "vss"} {
        rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$tap_y(0) - 0.3}]
    } elseif {$source eq "vddl"} {
        rect metal1 [expr {$xs - 0.115}] $bottom [expr {$xs + 0.115}] [expr {$vddl_y + 0.3}]
    } else {
        rect metal1 [expr {$xs - 0.95}] [expr {$middle - 0.25}] [expr {$xs + 0.115}] [expr {$middle + 0.25}]
        stack [expr {$xs - 0.7}] $middle 1 2
        pin $source [expr {$xs - 0.7}] $middle
    }

    # drain
    rect metal1 [expr {$xd - 0.115}] [expr {$middle - 0.25}] [expr {$xd + 0.95}] [expr {$middle + 0.25}]
    stack [expr {$xd + 0.7}] $middle 1 2
    pin $drain [expr {$xd + 0.7}] $middle

    set switch_right [expr {max($switch_right, $x + 1.5)}]
    set x [expr {$x + $switch_pitch}]
}

# vddl for the follower's drains, from the rail up to its channel track
set switch_right [expr {$switch_right + 1.0}]
set vddl_x [expr {$switch_right - 0.3}]
stack $vddl_x $vddl_y 1 2
pin vddl $vddl_x $vddl_y

# vddl tap and the n-well over the PMOS row
set pmos_left [expr {$x0 - 3.0 - 1.5}]
tap n [expr {$pmos_left + 0.5}] $switch_right $vddl_y
rect nwell [expr {$pmos_left - 0.5}] [expr {$vddl_y - 1.0}] [expr {$switch_right + 1.0}] [expr {$pmos_y + 1.2}]

# channel: each pin dropped to its metal4 track, sink tracks out to their buses
foreach net $channel_nets {
    set y $channel($net)
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p px py
        lappend xs $px
        rect metal2 [expr {$px - 0.15}] [expr {min($py, $y)}] [expr {$px + 0.15}] [expr {max($py, $y)}]
        stack $px $y 2 4
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {[info exists bus($net)]} {
        set right [expr {$bus($net) + 0.25}]
        stack $bus($net) $y 3 4
    }
    set channel_left($net) $left
    rect metal4 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# buses: from the top tap down to the lowest point that each net needs
foreach net $bus_nets {
    if {[info exists channel($net)]} {
        set low $channel($net)
    } elseif {$net eq "vss"} {
        set low $tap_y(0)
    } else {
        set low [expr {$y0 + $row_track_bottom}]
    }
    set high [expr {$net eq "vss" ? $tap_y(1) : $last_y + $gate_line}]
    rect metal3 [expr {$bus($net) - 0.25}] [expr {$low - 0.25}] [expr {$bus($net) + 0.25}] [expr {$high + 0.25}]
}

# compensation MIM under the vddl rail, turned so that its top plate faces the buses: ib_dac
# reaches the top plate on metal4, vss the bottom plate on metal3 from below
set mim_w 10
set mim_cell_w 11.86
set mim_cell_h 10.4
set mim_x [expr {$bus(ib_dac) - 1.5 - $mim_cell_w}]
set mim_y [expr {$vddl_y - 0.3 - 2.0 - $mim_cell_h}]
box values [um $mim_x] [um $mim_y] [um $mim_x] [um $mim_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCIB_1 w $mim_w l $mim_w nx 1 ny 1
sideways
set ib_y [expr {$mim_y + $mim_cell_h / 2.0}]
rect metal3 [expr {$bus(ib_dac) - 0.25}] [expr {$ib_y - 0.25}] [expr {$bus(ib_dac) + 0.25}] $channel(ib_dac)
stack $bus(ib_dac) $ib_y 3 4
rect metal4 [expr {$mim_x + 8.0}] [expr {$ib_y - 0.25}] [expr {$bus(ib_dac) + 0.25}] [expr {$ib_y + 0.25}]
set vss_y [expr {$mim_y - 2.0}]
rect metal3 [expr {$bus(vss) - 0.25}] [expr {$vss_y - 0.25}] [expr {$bus(vss) + 0.25}] $tap_y(0)
rect metal3 [expr {$mim_x + 0.5}] [expr {$vss_y - 0.25}] [expr {$bus(vss) + 0.25}] [expr {$vss_y + 0.25}]
rect metal3 [expr {$mim_x + 0.5}] [expr {$vss_y - 0.25}] [expr {$mim_x + 1.0}] [expr {$mim_y + 1.0}]

# ports, in the order of the subcircuit
set index 0
foreach net {fold_a fold_b trim4 trim3 trim2 trim1 trim0 ib_dac vddl vss} {
    incr index
    if {$net eq "vddl"} {
        box values [um [expr {$pmos_left + 1.0}]] [um [expr {$vddl_y - 0.2}]] \
            [um [expr {$pmos_left + 1.4}]] [um [expr {$vddl_y + 0.2}]]
        set layer metal1
    } elseif {$net in {ib_dac vss}} {
        set y [expr {$net eq "vss" ? $tap_y(1) : $last_y + $gate_line}]
        box values [um [expr {$bus($net) - 0.2}]] [um [expr {$y - 0.2}]] \
            [um [expr {$bus($net) + 0.2}]] [um [expr {$y + 0.2}]]
        set layer metal3
    } else {
        set y $channel($net)
        set x $channel_left($net)
        box values [um [expr {$x + 0.05}]] [um [expr {$y - 0.15}]] \
            [um [expr {$x + 0.45}]] [um [expr {$y + 0.15}]]
        set layer metal4
    }
    label $net c $layer
    port make $index
}

gds write trim_dac.gds
quit -noprompt
