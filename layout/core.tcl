# device sizes and counts, as in the gm, switch and integrator schematics
set gm_side 8
set gm_npn {npn13G2 1 0.9}
set termination {2 13.1}
set degeneration {1 20.3}
set gm_tail {1 20.3}

set quad_npn {npn13G2 1 0.9}
set quad_copies 2

set cap_unit {4.1 4.1}
set cap_side 3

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
set follower_side 8

set integrator_mos {
    MRP pmos {112 0.13 22} {D x_p G gate S vcc B vcc}
    MRA pmos {40 0.13 8}  {D x_n G gate S x_p B vcc}
    MRN pmos {112 0.13 22} {D x_n G gate S vcc B vcc}
    MU  pmos {80 0.13 16} {D gate G pg S vcc B vcc}
    MM1 pmos {40 0.5 4}   {D pm G pm S vcc B vcc}
    MM2 pmos {40 0.5 4}   {D pd G pm S vcc B vcc}
    MN1 nmos {4 0.13 1}   {D md G md S gnd B gnd}
    MNT nmos {160 0.13 40} {D tail G md S gnd B gnd}
}

set integrator_rsil {
    RTP   {2 41.3}  {R1 etp R2 gnd}
    RTN   {2 41.3}  {R1 etn R2 gnd}
    RREF  {0.5 93}  {R1 sref R2 gnd}
    RDROP {0.5 215} {R1 pd R2 md}
    RLOAD {1 35}    {R1 vcc R2 gate}
    RPG   {2 23}    {R1 vcc R2 pg}
    RCL   {4 8.5}   {R1 cl R2 gate}
}

set ports {inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn vcmi vbn vcc gnd}

# track order in the channels, from the bottom: the integration nodes and the quad emitters first,
# so that their stubs stay short, and the supplies last
set net_order {x_p x_n ia_p ia_n ib_p ib_n gate pg outp outn inp inn ea_p ea_n eb_p eb_n
    trka_p trka_n trkb_p trkb_n etp etn tail rst_p rst_n}
set supplies {vcc gnd}

# these nets run to spines at the left edge, next to the devices that share them,
# and keep a wider space to their neighbours, because every fF on them lowers the held gain
set left_nets {x_p x_n ia_p ia_n ib_p ib_n}
set quiet_nets {x_p x_n}

# nets that a row takes down to the channel below it instead of up; the gm and switch rows share
# one channel for ia and ib, and every integration node device reaches x in the channel over the capacitors
set down_nets {
    2 {inp inn ea_p ea_n eb_p eb_n}
    3 {ia_p ia_n ib_p ib_n}
    5 {x_p x_n}
    7 *
    8 *
}

# drawing rules in um; the npn cells carry their own substrate ring margin, so they sit closer
set device_gap {npn_device 0.4 cap_device 0.6 mos_device 1.5 rsil_device 1.5}
set rsil_across 100
set tap_pitch 0.65
set pad 0.38
set cut 0.2
set stub_width 0.3
set supply_stub_width 0.4
set track_width 0.5
set supply_track_width 2.0
set track_space 1.0
set quiet_space 2.5
set spine_width 0.6
set supply_spine_width 3.0
set spine_space 1.0
set channel_margin 1.0

# the gm order interleaves both pairs in groups of two a side
if {$gm_side % 2} {
    error "gm_side must be even for the common-centroid order"
}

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

proc place {cell name x y {orientation {}}} {
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [snap $x]um [snap $y]um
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
    set params "Nx=$nx,le=${le}u"
    set stem [file join $build $name]
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd device=$pcell -rd name=$name -rd params=$params -rd out=$stem \
        -r [file join $root layout pcells.py] 2>@ stderr
    source $stem.tcl
    gds readonly true
    gds read $stem.gds
    load $::target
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
        set label_at($cell,$label) [lrange [box values] 0 1]
    }
    load $::target
    set generated($key) $cell
    return $cell
}

# taps: each terminal is lifted to a metal3 pad, from which a metal3 stub later runs to its track
set taps {}

# a channel holds two groups of tracks: the lower one (2 n) serves the row under it,
# the upper one (2 n + 1) the row over it, so that stubs from both sides never overlap
proc group_of {net row} {
    global down_nets merged
    set down [expr {[dict exists $down_nets $row] ? [dict get $down_nets $row] : {}}]
    if {$down eq "*" || [lsearch -exact $down $net] >= 0} {
        if {[dict exists $merged [expr {$row - 1}]]} {
            return [expr {2 * $row - 2}]
        }
        return [expr {2 * $row - 1}]
    }
    return [expr {2 * $row}]
}

# a channel whose two groups share nets gets one group when no stub from below would cross a stub
# from above: lower-only nets at the bottom, shared nets next, upper-only nets at the top
proc merge_channels {} {
    global taps merged group_order stub_width supply_stub_width
    set merged [dict create]
    set group_order [dict create]
    set groups [lsort -unique -integer [lmap tap $taps {lindex $tap 1}]]
    foreach group $groups {
        if {$group % 2 == 1 || [lsearch $groups [expr {$group + 1}]] < 0} {
            continue
        }
        set lower {}
        set upper {}
        foreach tap $taps {
            lassign $tap net tap_group
            if {$tap_group == $group && $net ni $lower} {
                lappend lower $net
            } elseif {$tap_group == $group + 1 && $net ni $upper} {
                lappend upper $net
            }
        }
        set shared [lmap net $lower {expr {$net in $upper ? $net : [continue]}}]
        if {![llength $shared]} {
            continue
        }
        set order [concat \
            [lsort -command by_rank [lmap net $lower {expr {$net in $shared ? [continue] : $net}}]] \
            [lsort -command by_rank $shared] \
            [lsort -command by_rank [lmap net $upper {expr {$net in $shared ? [continue] : $net}}]]]

        set clear 1
        foreach low $taps {
            lassign $low net_low group_low x_low
            if {$group_low != $group} {
                continue
            }
            foreach high $taps {
                lassign $high net_high group_high x_high
                if {$group_high != $group + 1} {
                    continue
                }
                set reach [expr {([width_of $net_low $stub_width $supply_stub_width] \
                    + [width_of $net_high $stub_width $supply_stub_width]) / 2.0 + 0.3}]
                if {$net_high ne $net_low && abs($x_low - $x_high) < $reach
                        && [lsearch $order $net_high] <= [lsearch $order $net_low]} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            dict set merged [expr {$group / 2}] 1
            dict set group_order $group $order
        }
    }
}

proc tap {net row x y} {
    global taps
    lappend taps [list $net [group_of $net $row] $x $y]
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
    if {$finger_width < 1.5} {
        error "$name: fingers of $finger_width um leave no room between the drain strap and the gate pad"
    }

    # a single finger is labelled D and S, several D0, S1 and on
    set drain [expr {$fingers > 1 ? "D0" : "D"}]
    set source [expr {$fingers > 1 ? "S1" : "S"}]
    set cell [generated_cell sg13_lv_$kind \
        [list w $finger_width l $length nf $fingers conn_gates 1 guard 1 viasrc 0 viadrn 0 viagate 100] \
        [list $drain $source G B]]
    lassign $label_at($cell,bbox) left bottom right top
    set x [expr {$x - $left}]
    set y [expr {$y - $bottom}]
    place $cell $name $x $y
    lassign $label_at($cell,$drain) x0
    lassign $label_at($cell,$source) x1
    lassign $label_at($cell,G) - yg
    lassign $label_at($cell,B) - yb
    set pitch [expr {$x1 - $x0}]
    set center [expr {$x + $x0 + $fingers * $pitch / 2.0}]

    # drains strapped on metal2 above the middle, sources below; on a narrow device the straps
    # reach past the guard ring so that all four taps fit
    set reach [expr {1.5 * $tap_pitch + $pad}]
    set ring_left [expr {min($x + $left + 0.1, $center - $reach)}]
    set ring_right [expr {max($x + $right - 0.1, $center + $reach)}]
    set yd [expr {$y + $finger_width / 4.0}]
    set ys [expr {$y - $finger_width / 4.0}]
    rect m2 $ring_left [expr {$yd - $pad / 2}] $ring_right [expr {$yd + $pad / 2}]
    rect m2 $ring_left [expr {$ys - $pad / 2}] $ring_right [expr {$ys + $pad / 2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x + $x0 + $i * $pitch}]
        square via1 $xs [expr {$i % 2 ? $ys : $yd}] $cut
    }

    # the generator leaves the gate bar on metal2 with a pad at each gate; it is covered whole,
    # so that no notch is left, and reaches the gate tap
    set xg [expr {$center + $tap_pitch / 2.0}]
    set bar_left [expr {$x + $x0 + 0.5 * $pitch - 0.26}]
    set bar_right [expr {max($x + $x0 + ($fingers - 0.5) * $pitch + 0.26, $xg + $pad / 2)}]
    rect m2 $bar_left [expr {$y + $yg - $pad / 2}] $bar_right [expr {$y + $yg + $pad / 2}]
    rect m2 $bar_left [expr {$y - $yg - $pad / 2}] $bar_right [expr {$y - $yg + $pad / 2}]
    via23 $xg [expr {$y + $yg}]
    tap [dict get $terminals G] $row $xg [expr {$y + $yg}]

    set xd [expr {$center + 1.5 * $tap_pitch}]
    via23 $xd $yd
    tap [dict get $terminals D] $row $xd $yd

    set xs [expr {$center - $tap_pitch / 2.0}]
    via23 $xs $ys
    tap [dict get $terminals S] $row $xs $ys

    # the guard ring is too narrow for a via, so its pad sits just under it, joined along the
    # ring's lower side where the device is narrower than the taps
    set xb [expr {$center - 1.5 * $tap_pitch}]
    set ring [expr {$y + $yb}]
    set yb [expr {$ring - 0.25}]
    rect m1 [expr {$xb - 0.19}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] $ring
    rect m1 [expr {$xb - 0.19}] [expr {$ring - 0.16}] $center $ring
    via12 $xb $yb
    via23 $xb $yb
    tap [dict get $terminals B] $row $xb $yb

    return [list [expr {min($x + $left, $ring_left - 0.1)}] [expr {max($x + $right, $ring_right + 0.1)}] \
        [expr {$y + $bottom}] [expr {$y + $top}]]
}

proc rsil_device {name size terminals row x y} {
    global label_at tap_pitch pad rsil_across
    lassign $size width length
    set cell [generated_cell rsil [list w $width l $length bar 0 guard 0] {R1 R2}]
    lassign $label_at($cell,bbox) left bottom right top
    lassign $label_at($cell,R1) - y1
    lassign $label_at($cell,R2) - y2

    # a long resistor is turned a quarter clockwise to lie along the row, its heads at both ends
    if {$length > $rsil_across} {
        set x [expr {$x - $bottom}]
        set y [expr {$y + $right}]
        place $cell $name $x $y 90
        foreach head {R1 R2} along [list $y1 $y2] {
            set xh [expr {$x + $along}]
            square m2 $xh $y $pad
            via23 $xh $y
            tap [dict get $terminals $head] $row $xh $y
        }
        return [list [expr {$x + $bottom}] [expr {$x + $top}] [expr {$y - $right}] [expr {$y + $pad}]]
    }

    set x [expr {$x - $left}]
    set y [expr {$y - $bottom}]
    place $cell $name $x $y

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
set right_edge 0.0

proc row {number base devices} {
    global device_gap right_edge
    set x 0.0
    set high $base
    set previous ""
    foreach device $devices {
        set kind [lindex $device 0]
        if {$previous ne ""} {
            set x [expr {$x + max([dict get $device_gap $kind], [dict get $device_gap $previous])}]
        }
        lassign [$kind {*}[lrange $device 1 end] $number $x $base] x1 x2 y1 y2
        set high [expr {max($high, $y2)}]
        set x $x2
        set previous $kind
    }
    set x [expr {$x + 1.5}]
    set right_edge [expr {max($right_edge, $x)}]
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
            lappend devices [list npn_device gm_$prefix$index $gm_npn [list C $collector B $base E $emitter]]
        }
    }
    return $devices
}

proc gm_resistors {} {
    global termination degeneration gm_tail
    return [list \
        [list rsil_device gm_RTAP $gm_tail {R1 ea_p R2 gnd}] \
        [list rsil_device gm_RTBP $gm_tail {R1 eb_p R2 gnd}] \
        [list rsil_device gm_RTP $termination {R1 inp R2 vcmi}] \
        [list rsil_device gm_RDA $degeneration {R1 ea_p R2 ea_n}] \
        [list rsil_device gm_RDB $degeneration {R1 eb_p R2 eb_n}] \
        [list rsil_device gm_RTN $termination {R1 inn R2 vcmi}] \
        [list rsil_device gm_RTBN $gm_tail {R1 eb_n R2 gnd}] \
        [list rsil_device gm_RTAN $gm_tail {R1 ea_n R2 gnd}]]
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
            set label [expr {$quad_copies > 1 ? "switch_${name}_$copy" : "switch_$name"}]
            lappend devices [list npn_device $label $quad_npn $terminals]
        }
    }
    return $devices
}

# a row of count units a side with both centroids at its middle: ABBA for an even count; for an odd
# count a dummy (d) takes the middle and the p places are searched for the same first and, where
# one exists, second moment about it as the n places
proc centroid_order {count} {
    if {$count % 2 == 0} {
        set order {}
        for {set unit 0} {$unit < 2 * $count} {incr unit} {
            lappend order [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "p" : "n"}]
        }
        return $order
    }
    set places [expr {2 * $count + 1}]
    set middle $count
    set others [lsearch -all -inline -not -exact [lsearch -all [lrepeat $places x] x] $middle]
    foreach moments {2 1} {
        foreach choice [choose $others $count] {
            set rest [lmap place $others {expr {$place in $choice ? [continue] : $place}}]
            set sums [lmap set [list $choice $rest] {
                lmap power [lrange {1 2} 0 [expr {$moments - 1}]] {
                    tcl::mathop::+ {*}[lmap place $set {expr {($place - $middle) ** $power}}]}}]
            if {[lindex $sums 0] eq [lindex $sums 1]} {
                return [lmap place [lsearch -all [lrepeat $places x] x] {
                    expr {$place == $middle ? "d" : ($place in $choice ? "p" : "n")}}]
            }
        }
    }
    error "no common-centroid order for $count units a side"
}

proc choose {items count} {
    if {$count == 0} {
        return [list {}]
    }
    set result {}
    for {set i 0} {$i <= [llength $items] - $count} {incr i} {
        foreach rest [choose [lrange $items [expr {$i + 1}] end] [expr {$count - 1}]] {
            lappend result [concat [lindex $items $i] $rest]
        }
    }
    return $result
}

# integration capacitors in common centroid, with a grounded dummy at each end
proc cap_devices {} {
    global cap_unit cap_side
    set devices [list [list cap_device integrator_CD1 $cap_unit gnd]]
    set count [dict create p 0 n 0 d 1]
    foreach side [centroid_order $cap_side] {
        dict incr count $side
        set name [string toupper "C$side"][dict get $count $side]
        set net [expr {$side eq "d" ? "gnd" : "x_$side"}]
        lappend devices [list cap_device integrator_$name $cap_unit $net]
    }
    lappend devices [list cap_device integrator_CD[expr {[dict get $count d] + 1}] $cap_unit gnd]
    return $devices
}

# integration node devices: reset switches, then the clamps flanking the followers
proc touches_x {terminals} {
    return [expr {"x_p" in [dict values $terminals] || "x_n" in [dict values $terminals]}]
}

proc integrator_x_devices {} {
    global integrator_npn integrator_mos follower_npn follower_side
    set devices {}
    foreach {name kind size terminals} $integrator_mos {
        if {[touches_x $terminals]} {
            lappend devices [list mos_device integrator_$name $kind $size $terminals]
        }
    }
    set clamps {}
    foreach {name size terminals} $integrator_npn {
        if {[touches_x $terminals]} {
            lappend clamps [list npn_device integrator_$name $size $terminals]
        }
    }
    lappend devices {*}[lrange $clamps 0 0]
    if {$follower_side % 2} {
        error "follower_side must be even, so that the followers need no dummy"
    }
    set count [dict create p 0 n 0]
    foreach side [centroid_order $follower_side] {
        dict incr count $side
        set name [string toupper "QF$side"][dict get $count $side]
        lappend devices [list npn_device integrator_$name $follower_npn [list C vcc B x_$side E out$side]]
    }
    return [concat $devices [lrange $clamps 1 end]]
}

# the devices on the reset gate come first, next to the gate's spine, because every fF on the
# gate slows the reset
proc integrator_other_devices {} {
    global integrator_npn integrator_mos
    set first {}
    set rest {}
    foreach {name size terminals} $integrator_npn {
        if {![touches_x $terminals]} {
            set device [list npn_device integrator_$name $size $terminals]
            if {"gate" in [dict values $terminals]} {lappend first $device} else {lappend rest $device}
        }
    }
    foreach {name kind size terminals} $integrator_mos {
        if {![touches_x $terminals]} {
            set device [list mos_device integrator_$name $kind $size $terminals]
            if {"gate" in [dict values $terminals]} {lappend first $device} else {lappend rest $device}
        }
    }
    return [concat $first $rest]
}

# resistors longer than rsil_across lie along a row of their own on top
proc integrator_rsil_devices {} {
    global integrator_rsil rsil_across
    set devices {}
    foreach {name size terminals} $integrator_rsil {
        if {[lindex $size 1] <= $rsil_across} {
            lappend devices [list rsil_device integrator_$name $size $terminals]
        }
    }
    return $devices
}

proc integrator_long_rsil_devices {} {
    global integrator_rsil rsil_across
    set devices {}
    foreach {name size terminals} $integrator_rsil {
        if {[lindex $size 1] > $rsil_across} {
            lappend devices [list rsil_device integrator_$name $size $terminals]
        }
    }
    return $devices
}

# tracks: a net gets one metal4 track in each track group it reaches, and a net with more
# than one track runs on a metal5 spine that joins them
proc net_rank {net} {
    global net_order supplies
    set rank [lsearch -exact $net_order $net]
    if {[lsearch -exact $supplies $net] >= 0} {
        return [expr {[llength $net_order] + 1}]
    }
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

proc device_nets {device} {
    lassign $device kind name
    if {$kind eq "cap_device"} {
        return [list [lindex $device 3] gnd]
    }
    return [dict values [lindex $device end]]
}

proc channel {number bottom} {
    global track_width supply_track_width track_space quiet_space quiet_nets track_at group_nets group_order
    set y $bottom
    foreach group [list [expr {2 * $number}] [expr {2 * $number + 1}]] {
        set nets [expr {[dict exists $group_nets $group] ? [dict get $group_nets $group] : {}}]
        if {[dict exists $group_order $group]} {
            set nets [dict get $group_order $group]
        } else {
            set nets [lsort -command by_rank $nets]
        }
        foreach net $nets {
            set width [width_of $net $track_width $supply_track_width]
            set space [expr {[lsearch -exact $quiet_nets $net] >= 0 ? $quiet_space : $track_space}]
            set y [expr {$y + $space}]
            set track_at($group,$net) [expr {$y + $width / 2.0}]
            set y [expr {$y + $width + $space}]
        }
    }
    return $y
}

proc draw_wiring {} {
    global taps track_at ports right_edge spine_width supply_spine_width spine_space left_nets quiet_nets quiet_space supplies
    global stub_width supply_stub_width track_width supply_track_width cut

    # track groups each net reaches
    set channels_of [dict create]
    foreach tap $taps {
        lassign $tap net row
        if {![dict exists $channels_of $net] || [lsearch -exact [dict get $channels_of $net] $row] < 0} {
            dict lappend channels_of $net $row
        }
    }

    # one spine for each net with more than one track: at the left edge for the nets kept short,
    # at the right edge for the supplies, at the nearer edge for the rest
    set spine_x [dict create]
    set right [expr {$right_edge + $spine_space}]
    set left [expr {-2 * $spine_space}]
    foreach net [lsort -command by_rank [dict keys $channels_of]] {
        if {[llength [dict get $channels_of $net]] == 1} {
            continue
        }
        set width [width_of $net $spine_width $supply_spine_width]
        set xs [lmap tap $taps {expr {[lindex $tap 0] eq $net ? [lindex $tap 2] : [continue]}}]
        set nearer_left [expr {[tcl::mathfunc::min {*}$xs] < $right_edge - [tcl::mathfunc::max {*}$xs]}]
        if {[lsearch -exact $left_nets $net] >= 0 || ($nearer_left && [lsearch -exact $supplies $net] < 0)} {
            set space [expr {[lsearch -exact $quiet_nets $net] >= 0 ? $quiet_space : $spine_space}]
            set left [expr {$left - $space}]
            dict set spine_x $net [expr {$left - $width / 2.0}]
            set left [expr {$left - $width - $space}]
        } else {
            dict set spine_x $net [expr {$right + $width / 2.0}]
            set right [expr {$right + $width + $spine_space}]
        }
    }

    # stubs up to the tracks
    set span [dict create]
    foreach tap $taps {
        lassign $tap net row xt yt
        set y $track_at($row,$net)
        set width [width_of $net $stub_width $supply_stub_width]
        set half [expr {$width / 2.0}]
        rect m3 [expr {$xt - $half}] [expr {min($yt, $y) - $half}] [expr {$xt + $half}] [expr {max($yt, $y) + $half}]
        square via3 $xt $y $width
        set key $row,$net
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] low high
            dict set span $key [list [expr {min($low, $xt)}] [expr {max($high, $xt)}]]
        } else {
            dict set span $key [list $xt $xt]
        }
    }

    # stubs of one net that meet their track side by side are joined, so that no notch is left
    foreach key [dict keys $span] {
        lassign [split $key ,] group net
        set half [expr {[width_of $net $stub_width $supply_stub_width] / 2.0}]
        set xs [lsort -real -unique [lmap tap $taps {
            expr {[lindex $tap 0] eq $net && [lindex $tap 1] == $group ? [lindex $tap 2] : [continue]}}]]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 4 * $half + 0.3} {
                set y $track_at($key)
                rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
            }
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
            set low [expr {min($low, $xs - $spine_half + $half)}]
            set high [expr {max($high, $xs + $spine_half - $half)}]
            square via4 $xs $y [expr {min($width, 2 * $spine_half)}]
        }
        rect m4 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
    }

    # spines, with the labels on them
    dict for {net xs} $spine_x {
        set low 1e9
        set high -1e9
        foreach row [dict get $channels_of $net] {
            set low [expr {min($low, $track_at($row,$net))}]
            set high [expr {max($high, $track_at($row,$net))}]
        }
        set half [expr {[width_of $net $spine_width $supply_spine_width] / 2.0}]
        set high [expr {max($high, $low + 2.0)}]
        rect m5 [expr {$xs - $half}] [expr {$low - $half}] [expr {$xs + $half}] [expr {$high + $half}]
        box [snap [expr {$xs - $half}]]um [snap [expr {$high - 0.5}]]um [snap [expr {$xs + $half}]]um [snap [expr {$high + $half}]]um
        label $net c metal5
        if {[lsearch -exact $ports $net] >= 0} {
            port make
        }
    }

    # nets without a spine are labelled on their track; inner nets are labelled too,
    # so that every net can be probed by its schematic name
    dict for {key extent} $span {
        lassign [split $key ,] row net
        if {[dict exists $spine_x $net]} {
            continue
        }
        set x [lindex $extent 0]
        set y $track_at($key)
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal4
        if {[lsearch -exact $ports $net] >= 0} {
            port make
        }
    }
}

# build
drc off

set rows {
    1 gm_resistors
    2 gm_devices
    3 quad_devices
    4 cap_devices
    5 integrator_x_devices
    6 integrator_other_devices
    7 integrator_rsil_devices
    8 integrator_long_rsil_devices
}

# a trial placement gives the stub positions that decide which channels merge their groups
set merged [dict create]
set target trial
load trial
dict for {number devices} $rows {
    row $number 0.0 [$devices]
}
merge_channels
puts "channels with one track group: [dict keys $merged]"
set taps {}
set right_edge 0.0
set target core
load core
box 0 0 0 0

# nets of each track group
set group_nets [dict create]
dict for {number devices} $rows {
    foreach device [$devices] {
        foreach net [device_nets $device] {
            set group [group_of $net $number]
            if {![dict exists $group_nets $group] || [lsearch -exact [dict get $group_nets $group] $net] < 0} {
                dict lappend group_nets $group $net
            }
        }
    }
}

set base 0.0
dict for {number devices} $rows {
    set top [row $number $base [$devices]]
    set base [expr {[channel $number [expr {$top + $channel_margin}]] + $channel_margin}]
}
draw_wiring

gds write $output
puts "core written to $output"
quit -noprompt
