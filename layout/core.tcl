# device sizes and counts, as in the gm, switch and integrator schematics
set gm_side 4
set gm_npn {npn13G2 1 0.9}
set termination {2 13.1}
set degeneration {1 20.3}
set gm_tail {1 18.9}

set quad_npn {npn13G2 1 0.9}
set quad_copies 1

set cap_unit {6 6}
set cap_side 4

# integrator devices: name, kind, size and terminals
# npn size is {model Nx le}, mos {W L ng}, rsil {w l}
set integrator_npn {
    QCP  {npn13G2 1 0.9}   {C vcc B vcc E x_p}
    QCN  {npn13G2 1 0.9}   {C vcc B vcc E x_n}
    QTP  {npn13G2v 1 2.5}  {C outp B vbn E etp}
    QTN  {npn13G2v 1 2.5}  {C outn B vbn E etn}
    QREF {npn13G2v 1 2.5}  {C pm B vbn E sref}
    QSA  {npn13G2v 8 5.0}  {C gate B rst_n E tail}
    QSB  {npn13G2v 8 5.0}  {C pg B rst_p E tail}
    QCL  {npn13G2 4 0.9}   {C vcc B vcc E cl}
    QPC  {npn13G2 2 0.9}   {C vcc B vcc E pg}
}
set follower_npn {npn13G2v 1 1.0}
set follower_side 4

set integrator_mos {
    MRP pmos {80 0.13 16} {D x_p G gate S vcc B vcc}
    MRA pmos {40 0.13 8}  {D x_n G gate S x_p B vcc}
    MRN pmos {80 0.13 16} {D x_n G gate S vcc B vcc}
    MU  pmos {80 0.13 16} {D gate G pg S vcc B vcc}
    MM1 pmos {40 0.5 4}   {D pm G pm S vcc B vcc}
    MM2 pmos {80 0.5 8}   {D pd G pm S vcc B vcc}
    MN1 nmos {8 0.13 2}   {D md G md S gnd B gnd}
    MNT nmos {160 0.13 40} {D tail G md S gnd B gnd}
}

set integrator_rsil {
    RTP   {1 41.3}  {R1 etp R2 gnd}
    RTN   {1 41.3}  {R1 etn R2 gnd}
    RREF  {0.5 93}  {R1 sref R2 gnd}
    RDROP {0.5 100} {R1 pd R2 md}
    RLOAD {1 35}    {R1 vcc R2 gate}
    RPG   {2 23}    {R1 vcc R2 pg}
    RCL   {4 8.5}   {R1 cl R2 gate}
}

set ports {inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n outp outn vcmi vbn vcc gnd}
set supplies {vcc gnd}

# track order in the channels, so that each differential pair runs side by side
set net_order {gnd vcc x_p x_n ia_p ia_n ib_p ib_n inp inn ea_p ea_n eb_p eb_n
    trka_p trka_n trkb_p trkb_n outp outn etp etn gate pg tail rst_p rst_n}

# drawing rules in um
set device_gap 1.5
set tap_pitch 0.65
set pad 0.38
set cut 0.2
set stub_width 0.3
set supply_stub_width 0.4
set track_width 0.5
set supply_track_width 2.0
set track_space 0.6
set spine_width 0.6
set supply_spine_width 3.0
set spine_space 0.8
set channel_margin 1.0

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
set output [file join $root build gds core.gds]
file mkdir $build [file dirname $output]

# Magic would load a stale core.mag from the working folder, so the script works in its own empty one
cd $build
file delete -force {*}[glob -nocomplain *.mag]

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# npn13G2 and npn13G2v come from IHP's PCells, made one at a time in KLayout
proc npn_cell {size} {
    global build device_box device_pin root
    lassign $size model nx le
    set name [string map {. p} "${model}_n${nx}_l${le}"]
    if {[info exists device_box($name)]} {
        return $name
    }
    set pcell [dict get {npn13G2 npn13G2 npn13G2v npn13G2V} $model]
    set params "Nx=$nx"
    if {$model eq "npn13G2v"} {
        append params ",le=${le}u"
    }
    set stem [file join $build $name]
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd device=$pcell -rd name=$name -rd params=$params -rd out=$stem \
        -r [file join $root layout pcells.py]
    source $stem.tcl
    gds readonly true
    gds read $stem.gds
    load core
    return $name
}

# MOS, rsil and cap_cmim come from Magic's generators; label places are read once per cell
proc generated_cell {kind arguments labels} {
    global generated label_at
    set key "$kind $arguments"
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    load scratch
    set before [cellname list children scratch]
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch_[llength $before] {*}$arguments
    set cell ""
    foreach child [cellname list children scratch] {
        if {[lsearch -exact $before $child] < 0} {
            set cell $child
        }
    }
    load $cell
    select top cell
    set label_at($cell,bbox) [box values]
    foreach label $labels {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        set label_at($cell,$label) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    load core
    set generated($key) $cell
    return $cell
}

# taps: each terminal is lifted to a metal3 pad, and a metal3 stub later runs up from it to its track
set taps {}

proc tap {net row x y} {
    global taps
    lappend taps [list $net $row $x $y]
}

proc via12 {x y} {
    global pad cut
    square m2 $x $y $pad
    square via1 $x $y $cut
}

proc via23 {x y} {
    global pad cut
    square m3 $x $y $pad
    square via2 $x $y $cut
}

proc npn_device {name size terminals row x y} {
    global device_box device_pin tap_pitch
    set cell [npn_cell $size]
    set x [expr {$x - [lindex $device_box($cell) 0]}]
    set y [expr {$y - [lindex $device_box($cell) 1]}]
    place $cell $name $x $y
    lassign $device_pin($cell,B) - bx1 by1 bx2 by2
    lassign $device_pin($cell,C) - cx1 cy1 cx2 cy2
    lassign $device_pin($cell,E) - ex1 ey1 ex2 ey2
    set center [expr {$x + ($bx1 + $bx2) / 2.0}]

    # base pad below its bar, collector pad above its bar, emitter on its metal2
    set xb $center
    set yb [expr {$y + $by1 - 0.1}]
    rect m1 [expr {$xb - 0.19}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] [expr {$y + $by2}]
    via12 $xb $yb
    via23 $xb $yb
    tap [dict get $terminals B] $row $xb $yb

    set xc [expr {$center - $tap_pitch}]
    set yc [expr {$y + $cy2 + 0.1}]
    rect m1 [expr {$xc - 0.19}] [expr {$y + $cy1}] [expr {$xc + 0.19}] [expr {$yc + 0.19}]
    via12 $xc $yc
    via23 $xc $yc
    tap [dict get $terminals C] $row $xc $yc

    set xe [expr {$center + $tap_pitch}]
    set ye [expr {$y + ($ey1 + $ey2) / 2.0}]
    via23 $xe $ye
    tap [dict get $terminals E] $row $xe $ye

    return [list [expr {$x + [lindex $device_box($cell) 0]}] [expr {$x + [lindex $device_box($cell) 2]}] \
        [expr {$y + [lindex $device_box($cell) 1]}] [expr {$yc + 0.2}]]
}

proc mos_device {name kind size terminals row x y} {
    global label_at tap_pitch pad cut
    lassign $size width length fingers
    set finger_width [expr {double($width) / $fingers}]
    set cell [generated_cell sg13_lv_$kind \
        [list w $finger_width l $length nf $fingers conn_gates 1 guard 1 viasrc 0 viadrn 0 viagate 100] {D0 S1 G B}]
    lassign $label_at($cell,bbox) left bottom right top
    set x [expr {$x - $left}]
    set y [expr {$y - $bottom}]
    place $cell $name $x $y
    lassign $label_at($cell,D0) x0
    lassign $label_at($cell,S1) x1
    lassign $label_at($cell,G) - yg
    lassign $label_at($cell,B) - yb
    set pitch [expr {$x1 - $x0}]
    set center [expr {$x + $x0 + $fingers * $pitch / 2.0}]

    # drains strapped on metal2 above the middle, sources below
    set ring_left [expr {$x + $left + 0.1}]
    set ring_right [expr {$x + $right - 0.1}]
    set yd [expr {$y + $finger_width / 4.0}]
    set ys [expr {$y - $finger_width / 4.0}]
    rect m2 $ring_left [expr {$yd - $pad / 2}] $ring_right [expr {$yd + $pad / 2}]
    rect m2 $ring_left [expr {$ys - $pad / 2}] $ring_right [expr {$ys + $pad / 2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x + $x0 + $i * $pitch}]
        square via1 $xs [expr {$i % 2 ? $ys : $yd}] $cut
    }

    # the generator leaves the gate bar on metal2
    set xg [expr {$center + $tap_pitch / 2.0}]
    via23 $xg [expr {$y + $yg}]
    tap [dict get $terminals G] $row $xg [expr {$y + $yg}]

    set xd [expr {$center + 1.5 * $tap_pitch}]
    via23 $xd $yd
    tap [dict get $terminals D] $row $xd $yd

    set xs [expr {$center - $tap_pitch / 2.0}]
    via23 $xs $ys
    tap [dict get $terminals S] $row $xs $ys

    # the guard ring is too narrow for a via, so its pad sits just outside it
    set xb [expr {$center - 1.5 * $tap_pitch}]
    set yb [expr {$y + $yb - 0.25}]
    rect m1 [expr {$xb - 0.19}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] [expr {$yb + 0.33}]
    via12 $xb $yb
    via23 $xb $yb
    tap [dict get $terminals B] $row $xb $yb

    return [list [expr {$x + $left}] [expr {$x + $right}] [expr {$y + $bottom}] [expr {$y + $top}]]
}

proc rsil_device {name size terminals row x y} {
    global label_at tap_pitch pad
    lassign $size width length
    set cell [generated_cell rsil [list w $width l $length bar 0 guard 0] {R1 R2}]
    lassign $label_at($cell,bbox) left bottom right top
    set x [expr {$x - $left}]
    set y [expr {$y - $bottom}]
    place $cell $name $x $y
    lassign $label_at($cell,R1) - y1
    lassign $label_at($cell,R2) - y2

    # the heads carry the generator's via1, with a metal2 pad too small alone
    square m2 $x [expr {$y + $y1}] $pad
    via23 $x [expr {$y + $y1}]
    tap [dict get $terminals R1] $row $x [expr {$y + $y1}]

    # the lower head is led aside on metal2 so that its stub clears the upper one
    set xr [expr {$x + $tap_pitch + 0.1}]
    rect m2 $x [expr {$y + $y2 - $pad / 2}] [expr {$xr + $pad / 2}] [expr {$y + $y2 + $pad / 2}]
    via23 $xr [expr {$y + $y2}]
    tap [dict get $terminals R2] $row $xr [expr {$y + $y2}]

    return [list [expr {$x + $left}] [expr {max($x + $right, $xr + $pad)}] [expr {$y + $bottom}] [expr {$y + $top}]]
}

# cap_cmim: the top plate leaves on a TopMetal1 tab above the cell, the bottom plate on a Metal5 tab at its side
proc cap_device {name size top_net row x y} {
    global label_at
    lassign $size width length
    set cell [generated_cell cap_cmim [list w $width l $length] {C1 C2}]
    lassign $label_at($cell,bbox) left bottom right top
    set x [expr {$x - $left}]
    set y [expr {$y - $bottom}]
    place $cell $name $x $y

    set yt [expr {$y + $top + 1.3}]
    rect m6 [expr {$x - 0.9}] [expr {$y + $top - 1.6}] [expr {$x + 0.9}] [expr {$yt + 0.95}]
    square m5 $x $yt 0.9
    square m4 $x $yt 0.5
    square m3 $x $yt 0.5
    square via5 $x $yt 0.62
    square via4 $x $yt 0.3
    square via3 $x $yt 0.3
    tap $top_net $row $x $yt

    set xb [expr {$x + $right + 1.0}]
    rect m5 [expr {$x + $right - 0.2}] [expr {$y - 0.45}] [expr {$xb + 0.45}] [expr {$y + 0.45}]
    square m4 $xb $y 0.5
    square m3 $xb $y 0.5
    square via4 $xb $y 0.3
    square via3 $xb $y 0.3
    tap gnd $row $xb $y

    return [list [expr {$x + $left}] [expr {$xb + 0.5}] [expr {$y + $bottom}] [expr {$yt + 0.95}]]
}

# a row places its devices left to right and returns the top of its pads
set row_tops {}
set right_edge 0.0

proc row {number base devices} {
    global device_gap row_tops right_edge
    set x 0.0
    set high $base
    foreach device $devices {
        set kind [lindex $device 0]
        lassign [$kind {*}[lrange $device 1 end] $number $x $base] x1 x2 y1 y2
        set high [expr {max($high, $y2)}]
        set x [expr {$x2 + $device_gap}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    lappend row_tops $number $high
    return $high
}

# gm: pairs A and B and both sides of each interleaved in common centroid
proc gm_devices {} {
    global gm_side gm_npn
    set sides {
        ap {QA ia_n inp ea_p} an {QA ia_p inn ea_n}
        bp {QB ib_n inp eb_p} bn {QB ib_p inn eb_n}
    }
    set count [dict create ap 0 an 0 bp 0 bn 0]
    set devices {}
    for {set group 0} {$group < $gm_side / 2} {incr group} {
        foreach side {ap bn an bp bp an bn ap} {
            lassign [dict get $sides $side] prefix collector base emitter
            dict incr count $side
            set index [dict get $count $side]
            if {[string index $side 1] eq "p"} {
                incr index $gm_side
            }
            lappend devices [list npn_device $prefix$index $gm_npn [list C $collector B $base E $emitter]]
        }
    }
    return $devices
}

proc gm_resistors {} {
    global termination degeneration gm_tail
    return [list \
        [list rsil_device RTAP $gm_tail {R1 ea_p R2 gnd}] \
        [list rsil_device RTBP $gm_tail {R1 eb_p R2 gnd}] \
        [list rsil_device RTP $termination {R1 inp R2 vcmi}] \
        [list rsil_device RDA $degeneration {R1 ea_p R2 ea_n}] \
        [list rsil_device RDB $degeneration {R1 eb_p R2 eb_n}] \
        [list rsil_device RTN $termination {R1 inn R2 vcmi}] \
        [list rsil_device RTBN $gm_tail {R1 eb_n R2 gnd}] \
        [list rsil_device RTAN $gm_tail {R1 ea_n R2 gnd}]]
}

# switch: the x_p half mirrors the x_n half
proc quad_devices {} {
    global quad_npn quad_copies
    set quads {
        QA2 {C vcc B trka_n E ia_p} QA1 {C x_p B trka_p E ia_p}
        QB3 {C x_p B trkb_p E ib_n} QB4 {C vcc B trkb_n E ib_n}
        QB2 {C vcc B trkb_n E ib_p} QB1 {C x_n B trkb_p E ib_p}
        QA3 {C x_n B trka_p E ia_n} QA4 {C vcc B trka_n E ia_n}
    }
    set devices {}
    foreach {name terminals} $quads {
        for {set copy 1} {$copy <= $quad_copies} {incr copy} {
            set label [expr {$quad_copies > 1 ? "${name}_$copy" : $name}]
            lappend devices [list npn_device $label $quad_npn $terminals]
        }
    }
    return $devices
}

# integration capacitors: x_p and x_n units in ABBA order, one grounded dummy at each end
proc cap_devices {} {
    global cap_unit cap_side
    set devices [list [list cap_device CD1 $cap_unit gnd]]
    set count [dict create p 0 n 0]
    for {set unit 0} {$unit < 2 * $cap_side} {incr unit} {
        set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "p" : "n"}]
        dict incr count $side
        set name [string toupper "C$side"][dict get $count $side]
        lappend devices [list cap_device $name $cap_unit x_$side]
    }
    lappend devices [list cap_device CD2 $cap_unit gnd]
    return $devices
}

proc integrator_npn_devices {} {
    global integrator_npn follower_npn follower_side
    set devices {}
    foreach {name size terminals} [lrange $integrator_npn 0 8] {
        lappend devices [list npn_device $name $size $terminals]
    }
    set count [dict create p 0 n 0]
    for {set unit 0} {$unit < 2 * $follower_side} {incr unit} {
        set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "p" : "n"}]
        dict incr count $side
        set name [string toupper "QF$side"][dict get $count $side]
        lappend devices [list npn_device $name $follower_npn [list C vcc B x_$side E out$side]]
    }
    foreach {name size terminals} [lrange $integrator_npn 9 end] {
        lappend devices [list npn_device $name $size $terminals]
    }
    return $devices
}

proc integrator_mos_devices {} {
    global integrator_mos
    set devices {}
    foreach {name kind size terminals} $integrator_mos {
        lappend devices [list mos_device $name $kind $size $terminals]
    }
    return $devices
}

proc integrator_rsil_devices {} {
    global integrator_rsil
    set devices {}
    foreach {name size terminals} $integrator_rsil {
        lappend devices [list rsil_device $name $size $terminals]
    }
    return $devices
}

# tracks: every net of a row gets one metal4 track in the channel above it,
# and nets that leave the row or reach a port run on a metal5 spine at the right
proc net_rank {net} {
    global net_order
    set rank [lsearch -exact $net_order $net]
    return [expr {$rank < 0 ? [llength $net_order] : $rank}]
}

proc by_rank {a b} {
    set difference [expr {[net_rank $a] - [net_rank $b]}]
    return [expr {$difference != 0 ? $difference : [string compare $a $b]}]
}

proc width_of {net signal supply} {
    global supplies
    return [expr {[lsearch -exact $supplies $net] >= 0 ? $supply : $signal}]
}

proc channel {number bottom} {
    global taps track_width supply_track_width track_space track_at
    set nets {}
    foreach tap $taps {
        lassign $tap net row
        if {$row == $number && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set y [expr {$bottom + $track_space}]
    foreach net [lsort -command by_rank $nets] {
        set width [width_of $net $track_width $supply_track_width]
        set track_at($number,$net) [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + $track_space}]
    }
    return $y
}

proc draw_wiring {} {
    global taps track_at ports right_edge spine_width supply_spine_width spine_space
    global stub_width supply_stub_width track_width supply_track_width cut

    # rows each net touches
    set rows_of [dict create]
    foreach tap $taps {
        lassign $tap net row
        if {![dict exists $rows_of $net] || [lsearch -exact [dict get $rows_of $net] $row] < 0} {
            dict lappend rows_of $net $row
        }
    }

    # one spine for each net that leaves its row or reaches a port
    set spine_x [dict create]
    set x [expr {$right_edge + $spine_space}]
    foreach net [lsort -command by_rank [dict keys $rows_of]] {
        if {[llength [dict get $rows_of $net]] > 1 || [lsearch -exact $ports $net] >= 0} {
            set width [width_of $net $spine_width $supply_spine_width]
            dict set spine_x $net [expr {$x + $width / 2.0}]
            set x [expr {$x + $width + $spine_space}]
        }
    }

    # stubs up to the tracks
    set span [dict create]
    foreach tap $taps {
        lassign $tap net row xt yt
        set y $track_at($row,$net)
        set width [width_of $net $stub_width $supply_stub_width]
        set half [expr {$width / 2.0}]
        rect m3 [expr {$xt - $half}] [expr {$yt - $half}] [expr {$xt + $half}] [expr {$y + $half}]
        square via3 $xt $y $width
        set key $row,$net
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] low high
            dict set span $key [list [expr {min($low, $xt)}] [expr {max($high, $xt)}]]
        } else {
            dict set span $key [list $xt $xt]
        }
    }

    # tracks, led to their spines
    dict for {key extent} $span {
        lassign [split $key ,] row net
        lassign $extent low high
        set y $track_at($key)
        set width [width_of $net $track_width $supply_track_width]
        set half [expr {$width / 2.0}]
        if {[dict exists $spine_x $net]} {
            set xs [dict get $spine_x $net]
            set spine_half [expr {[width_of $net $spine_width $supply_spine_width] / 2.0}]
            set high [expr {max($high, $xs + $spine_half - $half)}]
            square via4 $xs $y [expr {min($width, 2 * $spine_half)}]
        }
        rect m4 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
    }

    # spines, with the port labels on them
    dict for {net xs} $spine_x {
        set low 1e9
        set high -1e9
        foreach row [dict get $rows_of $net] {
            set low [expr {min($low, $track_at($row,$net))}]
            set high [expr {max($high, $track_at($row,$net))}]
        }
        set half [expr {[width_of $net $spine_width $supply_spine_width] / 2.0}]
        set high [expr {max($high, $low + 2.0)}]
        rect m5 [expr {$xs - $half}] [expr {$low - $half}] [expr {$xs + $half}] [expr {$high + $half}]
        if {[lsearch -exact $ports $net] >= 0} {
            box [snap [expr {$xs - $half}]]um [snap [expr {$high - 0.5}]]um [snap [expr {$xs + $half}]]um [snap [expr {$high + $half}]]um
            label $net c metal5
            port make
        }
    }
}

# build
drc off
load core
box 0 0 0 0

set base 0.0
foreach {number devices} {
    1 gm_resistors
    2 gm_devices
    3 quad_devices
    4 cap_devices
    5 integrator_npn_devices
    6 integrator_mos_devices
    7 integrator_rsil_devices
} {
    set top [row $number $base [$devices]]
    set base [expr {[channel $number [expr {$top + $channel_margin}]] + $channel_margin}]
}
draw_wiring

gds write $output
puts "core written to $output"
quit -noprompt
