# Newslew error amplifier: devices in two rows around a routing channel, run from build/layout

# device sizes as in spice/error_amp.spice: name, type, w, l, units, drain, gate, source, body
# (w is the total width, split over the units that the rows below place)
set devices {
    XMB0  n 2   4   1 ib_amp  ib_amp vss    vss
    XMT   n 2   4   1 tail    ib_amp vss    vss
    XMB1  n 2   4   1 vbp     ib_amp vss    vss
    XMB2  n 2   4   1 vcp     ib_amp vss    vss
    XMP0  p 4   8   2 vbp     vbp    vin    vin
    XMPC  p 1   8   1 vcp     vcp    vin    vin
    XMB4  p 4   8   1 vcn     vbp    vin    vin
    XMNC  n 1   8   1 vcn     vcn    vss    vss
    XMI1  n 20  2   2 fold_a  inp    tail   tail
    XMI2  n 20  2   2 fold_b  inn    tail   tail
    XMFA  p 4   8   2 fold_a  vbp    vin    vin
    XMFB  p 4   8   2 fold_b  vbp    vin    vin
    XMCA  p 4   1   1 xa      vcp    fold_a vin
    XMCB  p 4   1   1 xb      vcp    fold_b vin
    XMDA  n 16  2   2 xa      xa     vss    vss
    XMDB  n 16  2   2 xb      xb     vss    vss
    XMNO  n 16  2   2 nmid    xa     vss    vss
    XMNM  n 16  2   2 ymid    xb     vss    vss
    XMPD  p 16  2   2 yb      yb     vin    vin
    XMPO  p 16  2   2 pmid    yb     vin    vin
    XMNOC n 16  1   2 ndrv    vcn    nmid   vss
    XMNMC n 16  1   2 yb      vcn    ymid   vss
    XMPOC p 16  1   2 pdrv    vcp    pmid   vin
    XSPG  p 8   0.5 1 gate    cal    pdrv   vin
    XSPC  p 8   0.5 1 cal_out calb   pdrv   vin
    XSNG  n 8   0.5 1 gate    calb   ndrv   vss
    XSNC  n 8   0.5 1 cal_out cal    ndrv   vss
    XSPU  p 4   0.5 1 gate    calb   vin    vin
    XSNK  n 1   2   1 cal_out calb   vss    vss
    XMSD  n 32  1   8 sense   sense  vss    vss
    XMSZ  n 24  4   3 sense   ib_amp vss    vss
    XMST  n 8   1   2 tail    sense  vss    vss
    XMSF  n 16  1   4 sp      sense  vss    vss
    XMSP  p 64  1   8 sp      sp     vin    vin
    XMSFA p 32  1   4 fold_a  sp     vin    vin
    XMSFB p 32  1   4 fold_b  sp     vin    vin
    XMDR0 n 2   4   1 ib_dac  ib_dac vss    vss
    XMDR1 n 2   4   1 dpr     ib_dac vss    vss
    XMDR2 n 0.8 1   1 dpr     sense  vss    vss
    XMDP  p 2   4   1 dpr     dpr    vin    vin
    XMDO  p 2   4   1 dac_ref dpr    vin    vin
}

# MIM load on cal_out, top plate first
set mim {XCCAL cal_out vss 12 12}

# row order, one entry a unit; the input pair is ABBA between dummies in its isolated p-well
set pair_row  {dummy XMI1 XMI2 XMI2 XMI1 dummy}
set nmos_row  {XMDA XMDB XMDB XMDA XMNO XMNM XMNM XMNO XMNOC XMNMC XMNMC XMNOC
               XSNG XSNC XSNK XMT XMB0 XMB1 XMB2 XMSZ XMSZ XMSZ XMDR0 XMDR1 XMNC
               XMSD XMSF XMSD XMST XMSD XMSF XMSD
               XMSD XMSF XMSD XMST XMSD XMSF XMSD
               XMDR2}
# the folding nodes run from the folding sources through their cascodes to the adaptive
# mirror, so these three groups sit side by side above the input pair
set pmos_row  {XMP0 XMFA XMFB XMFB XMFA XMP0 XMCA XMCB
               XMSP XMSFA XMSFB XMSP XMSP XMSFB XMSFA XMSP
               XMSP XMSFA XMSFB XMSP XMSP XMSFB XMSFA XMSP
               XMPD XMPO XMPO XMPD XMPOC XMPOC XSPG XSPC XSPU
               XMPC XMB4 XMDP XMDO}

set gap 2.0
set track_pitch 1.2
set track_width 0.3

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# device table
foreach {name type w l units drain gate source body} $devices {
    set device($name) [list $type $w $l $units $drain $gate $source $body]
    set placed($name) 0
}

# dummies at the pair's unit size, every terminal on tail
lassign $device(XMI1) type w l units
set dummy [list n [expr {double($w) / $units}] $l 1 tail tail tail tail]

# drops from a terminal to its net's track: pins(net) holds {x y layer}
set pins [dict create]
proc pin {net x y layer} {
    global pins
    dict lappend pins $net [list $x $y $layer]
}

# a GDS left from an earlier run must not stand in for this one if the script fails
file delete -force error_amp.gds
drc off
load error_amp
box values 0 0 0 0

set count 0
# Places one unit with its diffusion edge at x and its channel-side diffusion edge at y, and
# returns the x of its far diffusion edge. NMOS face the channel with their top, PMOS with
# their bottom, so the gate contact is on the channel side in both rows.
proc place {name spec x y} {
    global count
    lassign $spec type w l units drain gate source body
    set wu [expr {double($w) / $units}]
    set half [expr {$l / 2.0 + 0.29}]
    set xc [expr {$x + $half}]
    set strip [expr {$l / 2.0 + 0.145}]
    set xs [expr {$xc - $strip}]
    set xd [expr {$xc + $strip}]
    incr count
    set inst "${name}_$count"

    # The generator (nf 1, no guard ring) puts the cell's lower left corner at the box, and
    # the diffusion 0.155 um (NMOS, contact on top) or 0.18 um (PMOS, contact below) off the
    # centre of the cell; the PMOS cell's box is its n-well.

    if {$type eq "n"} {
        set yc [expr {$y - $wu / 2.0 + 0.155}]
        box values [um [expr {$xc - $half}]] [um [expr {$yc - $wu / 2.0 - 0.285}]] \
            [um [expr {$xc - $half}]] [um [expr {$yc - $wu / 2.0 - 0.285}]]
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $inst w $wu l $l nf 1 guard 0 \
            topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100
        set bottom [expr {$y - $wu}]
        # gate stack above the gate contact
        rect metal1 [expr {$xc - 0.25}] [expr {$y + 0.3}] [expr {$xc + 0.25}] [expr {$y + 0.9}]
        stack $xc [expr {$y + 0.6}] 1 4
        pin $gate $xc [expr {$y + 0.6}] 4
        # source to the rail, or a stub
        if {$source eq "vss"} {
            rect metal1 [expr {$xs - 0.115}] [rail_n] [expr {$xs + 0.115}] $bottom
        } else {
            set xp [expr {$xs - 0.7}]
            rect metal1 [expr {$xp - 0.25}] [expr {$y - 0.5}] $xs $y
            stack $xp [expr {$y - 0.25}] 1 4
            pin $source $xp [expr {$y - 0.25}] 4
        }
        set xp [expr {$xd + 0.7}]
        rect metal1 $xd [expr {$y - 0.5}] [expr {$xp + 0.25}] $y
        stack $xp [expr {$y - 0.25}] 1 4
        pin $drain $xp [expr {$y - 0.25}] 4
    } else {
        set yc [expr {$y + $wu / 2.0 - 0.18}]
        box values [um [expr {$xc - $l / 2.0 - 0.47}]] [um [expr {$yc - $wu / 2.0 - 0.32}]] \
            [um [expr {$xc - $l / 2.0 - 0.47}]] [um [expr {$yc - $wu / 2.0 - 0.32}]]
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $inst w $wu l $l nf 1 guard 0 \
            topc 0 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
        set top [expr {$y + $wu}]
        rect metal1 [expr {$xc - 0.25}] [expr {$y - 0.9}] [expr {$xc + 0.25}] [expr {$y - 0.3}]
        stack $xc [expr {$y - 0.6}] 1 2
        pin $gate $xc [expr {$y - 0.6}] 2
        if {$source eq "vin"} {
            rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [rail_p]
        } else {
            set xp [expr {$xs - 0.7}]
            rect metal1 [expr {$xp - 0.25}] $y $xs [expr {$y + 0.5}]
            stack $xp [expr {$y + 0.25}] 1 2
            pin $source $xp [expr {$y + 0.25}] 2
        }
        set xp [expr {$xd + 0.7}]
        rect metal1 $xd $y [expr {$xp + 0.25}] [expr {$y + 0.5}]
        stack $xp [expr {$y + 0.25}] 1 2
        pin $drain $xp [expr {$y + 0.25}] 2
    }
    return [expr {$xc + $half}]
}

# unit width of an entry of a row
proc unit_spec {entry} {
    global device dummy
    if {$entry eq "dummy"} { return $dummy }
    return $device($entry)
}

# a row holds only devices whose body is its well
proc place_row {row x y well} {
    global gap placed
    foreach entry $row {
        set spec [unit_spec $entry]
        if {[lindex $spec 7] ne $well} { error "$entry has its body on [lindex $spec 7], not $well" }
        if {$entry ne "dummy"} { incr placed($entry) }
        set x [expr {[place $entry $spec $x $y] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc row_height {row} {
    set height 0
    foreach entry $row {
        lassign [unit_spec $entry] type w l units
        set height [expr {max($height, double($w) / $units)}]
    }
    return $height
}

# vertical plan: NMOS diffusion tops at y = 0, PMOS bottoms at channel_top
set nmos_height [expr {max([row_height $nmos_row], [row_height $pair_row])}]
set pmos_height [row_height $pmos_row]
set nets {}
foreach {name type w l units drain gate source body} $devices {
    foreach net [list $drain $gate $source] {
        if {$net ni {vin vss} && $net ni $nets} { lappend nets $net }
    }
}
lappend nets vin vss

set channel_bottom 6.5
set channel_top [expr {$channel_bottom + ([llength $nets] - 1) * $track_pitch + 1.5}]
set rail_n_y [expr {-$nmos_height - 2.0}]
set rail_p_y [expr {$channel_top + $pmos_height + 2.0}]
proc rail_n {} { global rail_n_y; return [expr {$rail_n_y + 0.3}] }
proc rail_p {} { global rail_p_y; return [expr {$rail_p_y - 0.3}] }

# input pair island
set pair_left 6.6
set pair_right [place_row $pair_row $pair_left 0.0 tail]

# p-well tap on tail, deep n-well, n-well ring on vin
set inner_left [expr {$pair_left - 2.0}]
set inner_right [expr {$pair_right + 2.0}]
set inner_bottom [expr {-[row_height $pair_row] - 1.5}]
set inner_top 1.9
set ptap_y [expr {$inner_top + 0.3}]
tap p $inner_left $inner_right $ptap_y
set ring_in_left [expr {$inner_left - 1.0}]
set ring_in_right [expr {$inner_right + 1.0}]
set ring_in_bottom [expr {$inner_bottom - 1.0}]
set ring_in_top [expr {$inner_top + 0.6 + 1.0}]
set dnw [list [expr {$ring_in_left - 1.4}] [expr {$ring_in_bottom - 1.4}] \
             [expr {$ring_in_right + 1.4}] [expr {$ring_in_top + 1.4}]]
lassign $dnw dnw_left dnw_bottom dnw_right dnw_top
rect dnwell $dnw_left $dnw_bottom $dnw_right $dnw_top
set ring_out_left [expr {$dnw_left - 0.6}]
set ring_out_right [expr {$dnw_right + 0.6}]
set ring_out_bottom [expr {$dnw_bottom - 0.6}]
set ring_out_top [expr {$dnw_top + 0.6}]
rect nwell $ring_out_left $ring_out_bottom $ring_out_right $ring_in_bottom
rect nwell $ring_out_left $ring_in_top $ring_out_right $ring_out_top
rect nwell $ring_out_left $ring_out_bottom $ring_in_left $ring_out_top
rect nwell $ring_in_right $ring_out_bottom $ring_out_right $ring_out_top
set ntap_y [expr {($ring_in_top + $ring_out_top) / 2.0}]
tap n [expr {$ring_out_left + 1.0}] [expr {$ring_out_right - 1.0}] $ntap_y
set x_tail [expr {$pair_left - 1.6}]
stack $x_tail $ptap_y 1 4
pin tail $x_tail $ptap_y 4
set x_ring [expr {$pair_left - 2.6}]
stack $x_ring $ntap_y 1 4
pin vin $x_ring $ntap_y 4

# NMOS row, substrate tap and vss rail
set nmos_left [expr {$ring_out_right + 3.0}]
set nmos_right [place_row $nmos_row $nmos_left 0.0 vss]
tap p [expr {$nmos_left - 1.0}] [expr {$nmos_right + 3.0}] $rail_n_y
stack [expr {$nmos_right + 1.8}] $rail_n_y 1 4
pin vss [expr {$nmos_right + 1.8}] $rail_n_y 4

# PMOS row, n-well, its tap and the vin rail
set pmos_left 2.0
set pmos_right [place_row $pmos_row $pmos_left $channel_top vin]
rect nwell [expr {$pmos_left - 2.5}] [expr {$channel_top - 0.5}] [expr {$pmos_right + 1.0}] [expr {$rail_p_y + 1.0}]
tap n [expr {$pmos_left - 2.0}] [expr {$pmos_right + 0.5}] $rail_p_y
stack [expr {$pmos_left - 1.5}] $rail_p_y 1 2
pin vin [expr {$pmos_left - 1.5}] $rail_p_y 2

# every unit of every device placed
foreach name [array names placed] {
    if {$placed($name) != [lindex $device($name) 3]} {
        error "$name: $placed($name) units placed, [lindex $device($name) 3] in the table"
    }
}

# tracks: a net reached mostly from the PMOS row runs near it, to keep the drops short
set order {}
foreach net $nets {
    set up 0
    set down 0
    foreach p [dict get $pins $net] {
        if {[lindex $p 2] == 2} { incr up } else { incr down }
    }
    lappend order [list $net [expr {double($up - $down) / ($up + $down)}]]
}
set nets [lmap item [lsort -real -index 1 $order] {lindex $item 0}]
# vss right above cal_out, both meet the MIM
set nets [lsearch -all -inline -not -exact $nets vss]
set nets [linsert $nets [expr {[lsearch $nets cal_out] + 1}] vss]
foreach net $nets {
    set track($net) [expr {$channel_bottom + [lsearch $nets $net] * $track_pitch}]
}

# MIM beside the channel, centred on its two tracks
lassign $mim mim_name mim_top mim_bottom mim_w mim_l
set channel_right [expr {max($nmos_right + 2.5, $pmos_right + 1.0)}]
set mim_x [expr {$channel_right + 3.0}]
set mim_y [expr {($track(cal_out) + $track(vss)) / 2.0 - ($mim_l + 0.4) / 2.0}]
box values [um $mim_x] [um $mim_y] [um $mim_x] [um $mim_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${mim_name}_1 w $mim_w l $mim_l nx 1 ny 1
set mim_plate_left [expr {$mim_x + 0.8}]

# tracks, and each pin dropped to its track
foreach net $nets {
    set y $track($net)
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p px py layer
        lappend xs $px
        rect metal$layer [expr {$px - 0.15}] [expr {min($py, $y)}] [expr {$px + 0.15}] [expr {max($py, $y)}]
        if {$layer == 2} { stack $px $y 2 3 } else { stack $px $y 3 4 }
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set track_left($net) $left
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$net eq "vss"} { set right [expr {$mim_plate_left + 1.0}] }
    if {$net eq "cal_out"} {
        set right [expr {$channel_right + 1.25}]
        stack [expr {$channel_right + 1.0}] $y 3 4
        rect metal4 [expr {$channel_right + 1.0}] [expr {$y - 0.25}] [expr {$mim_plate_left + 2.0}] [expr {$y + 0.25}]
    }
    rect metal3 $left [expr {$y - $track_width / 2.0}] $right [expr {$y + $track_width / 2.0}]
}

# ports
set ports {inp inn gate cal_out fold_a fold_b tail sense cal calb ib_amp ib_dac dac_ref vin vss}
set index 0
foreach net $ports {
    incr index
    if {$net eq "vin"} {
        box values [um $pmos_left] [um [expr {$rail_p_y - 0.2}]] [um [expr {$pmos_left + 0.4}]] [um [expr {$rail_p_y + 0.2}]]
        set layer metal1
    } elseif {$net eq "vss"} {
        box values [um $nmos_left] [um [expr {$rail_n_y - 0.2}]] [um [expr {$nmos_left + 0.4}]] [um [expr {$rail_n_y + 0.2}]]
        set layer metal1
    } else {
        set y $track($net)
        set x $track_left($net)
        box values [um [expr {$x + 0.05}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.45}]] [um [expr {$y + 0.2}]]
        set layer metal3
    }
    label $net c $layer
    port make $index
}

select top cell
gds write error_amp
quit -noprompt
