# device sizes and counts, as in the gm, switch and integrator schematics
set gm_side 8
set gm_npn {npn13G2 1 0.9}
set termination {2 13.1}
set degeneration {1 24.4}
set gm_tail {1 20.3}

# gm sides: collector, base and emitter of each half of pairs A and B
set gm_sides {
    an {QA 1 ia_p inn ea_n} ap {QA 9 ia_n inp ea_p}
    bn {QB 1 ib_p inn eb_n} bp {QB 9 ib_n inp eb_p}
}

set quad_npn {npn13G2 1 0.9}
set quad_copies 2
set quads {
    QA2 {C vcc B trka_n E ia_p} QA1 {C x_p B trka_p E ia_p}
    QB3 {C x_p B trkb_p E ib_n} QB4 {C vcc B trkb_n E ib_n}
    QB2 {C vcc B trkb_n E ib_p} QB1 {C x_n B trkb_p E ib_p}
    QA3 {C x_n B trka_p E ia_n} QA4 {C vcc B trka_n E ia_n}
}

set cap_unit {5.8 5.8}
set cap_side 3

# integrator devices: name, kind, size and terminals
# npn size is {model Nx le}, rsil {w l segments} and lying where it lies along the row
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

# mos size is {W L fingers contact-cover-%}
set integrator_mos {
    MRP pmos {112 0.13 12 40}  {D x_p G gate S vcc B vcc}
    MRA pmos {40 0.13 5 40}    {D x_n G gate S x_p B vcc}
    MRN pmos {112 0.13 12 40}  {D x_n G gate S vcc B vcc}
    MU  pmos {80 0.13 16 30}   {D gate G pg S vcc B vcc}
    MM1 pmos {40 0.5 8 100}    {D pm G pm S vcc B vcc}
    MM2 pmos {40 0.5 8 100}    {D pd G pm S vcc B vcc}
    MN1 nmos {4 0.13 1 100}    {D md G md S gnd B gnd}
    MNT nmos {160 0.13 40 30}  {D tail G md S gnd B gnd}
}

set integrator_rsil {
    RTP   {2 41.3 1 lying}  {R1 etp R2 gnd}
    RTN   {2 41.3 1 lying}  {R1 etn R2 gnd}
    RREF  {0.5 93 1 lying}  {R1 sref R2 gnd}
    RDROP {0.5 215 2 lying} {R1 pd R2 md}
    RLOAD {1 35 1 lying}    {R1 vcc R2 gate}
    RPG   {2 23 1 lying}    {R1 vcc R2 pg}
    RCL   {4 8.5 1 lying}   {R1 cl R2 gate}
}

set ports {inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn vcmi vbn vcc gnd}

# drawing rules in um
set npn_gap 0.0
set centre_gap 4.4
set pad 0.4
set cut 0.2
set line_width 0.4
set line_pitch 0.65
set quiet_pitch 1.6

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
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# squares are centred on the grid, so that a via cut always fits its square
proc square {layer x y size} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a straight wire, its ends grown by half its width so that it covers the pads it joins
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc stack {x y low high} {
    global pad cut
    for {set metal $low} {$metal <= $high} {incr metal} {
        square m$metal $x $y $pad
    }
    for {set metal $low} {$metal < $high} {incr metal} {
        square via$metal $x $y $cut
    }
}

proc riser {x y1 y2} {
    stack $x $y1 4 5
    wire m5 $x $y1 $x $y2
    stack $x $y2 4 5
}

proc place {cell name x y {orientation {}}} {
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

proc label_port {net layer x y} {
    global ports
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    if {$net in $ports} {
        port make
    }
}

# every placed device records the net of each terminal; pads gives the metal3 pads of a net,
# from the named devices only or from one half only where asked
proc record {name terminals} {
    global net_of
    foreach {terminal net} $terminals {
        set net_of($name,$terminal) $net
    }
}

proc pads {net {names *} {side ""}} {
    global net_of pin_at
    set result {}
    foreach key [lsort [array names net_of]] {
        lassign [split $key ,] name terminal
        set pin $pin_at($name,$terminal)
        set wanted [expr {$side eq "" || ($side eq "p") == ([lindex $pin 0] < 0)}]
        if {$net_of($key) eq $net && $wanted && [lsearch -exact [lmap pattern $names {string match $pattern $name}] 1] >= 0} {
            lappend result $pin
        }
    }
    return $result
}

# a net joins its pads on one metal4 line at height y: pads under the line rise on metal3,
# pads over it come down on metal5, so that stubs from the rows on both sides never meet
proc bus {net y pads {reach {}}} {
    global line_width
    set xs $reach
    foreach pad $pads {
        lassign $pad x yp
        if {$yp < $y} {
            wire m3 $x $yp $x $y
            stack $x $y 3 4
        } else {
            stack $x $yp 3 5
            wire m5 $x $yp $x $y
            stack $x $y 4 5
        }
        lappend xs $x
    }
    wire m4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y $line_width
}

# supplies rise on metal5 between the sixth and seventh columns of each half, vcc outside gnd;
# lines that need a supply reach the risers of the halves named
proc supply {net x} {
    global vcc_riser gnd_riser
    return [expr {($x < 0 ? -1 : 1) * ($net eq "vcc" ? $vcc_riser : $gnd_riser)}]
}

proc supply_bus {net y pads sides} {
    set xs [lmap side $sides {supply $net [expr {$side eq "p" ? -1 : 1}]}]
    bus $net $y $pads $xs
    foreach x $xs {
        stack $x $y 4 5
    }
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
    set stem [file join $build $name]
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd device=$pcell -rd name=$name -rd params=Nx=$nx,le=${le}u -rd out=$stem \
        -r [file join $root layout pcells.py] 2>@ stderr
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
    foreach child [cellname list children scratch] {
        if {$child ni $before} {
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
    load core
    set generated($key) $cell
    return $cell
}

# an npn centred on x with its box from y up (or, flipped, with its base and emitter on top);
# each terminal gets a metal3 pad: base beside its bar, collector past its bar, emitter on its
# metal2. The pads are mirrored in the x_n half, and on a wide emitter plate the base and emitter
# pads move apart, so that their stubs couple less.
proc npn {name size x y {flip 0}} {
    global device_box device_pin pin_at
    set cell [npn_cell $size]
    lassign $device_box($cell) left bottom right top
    set sign [expr {$flip ? -1 : 1}]
    set ox [expr {$x - ($left + $right) / 2.0}]
    set oy [expr {$flip ? $y + $top : $y - $bottom}]
    place $cell $name $ox $oy [expr {$flip ? "v" : ""}]
    lassign $device_pin($cell,B) - bx1 by1 bx2 by2
    lassign $device_pin($cell,C) - - cy1 - cy2
    lassign $device_pin($cell,E) - ex1 ey1 ex2 ey2
    set centre [expr {$ox + ($bx1 + $bx2) / 2.0}]
    set hand [expr {$x > 0 ? -1 : 1}]
    if {$bx2 - $bx1 > 1.5} {
        lassign {0.7 0.7} to_base to_emitter
    } elseif {$ex2 - $ex1 > 2.0} {
        lassign {0.3 0.95} to_base to_emitter
    } else {
        lassign {0 0.65} to_base to_emitter
    }

    set xb [expr {$centre - $to_base * $hand}]
    set yb [expr {$oy + $sign * ($by1 - 0.1)}]
    rect m1 [expr {$xb - 0.19}] [expr {$oy + $sign * ($by1 - 0.29)}] [expr {$xb + 0.19}] [expr {$oy + $sign * $by2}]
    stack $xb $yb 1 3
    set pin_at($name,B) [list $xb $yb]

    set xc [expr {$centre - 0.65 * $hand}]
    set yc [expr {$oy + $sign * ($cy2 + 0.1)}]
    rect m1 [expr {$xc - 0.19}] [expr {$oy + $sign * $cy1}] [expr {$xc + 0.19}] [expr {$oy + $sign * ($cy2 + 0.29)}]
    stack $xc $yc 1 3
    set pin_at($name,C) [list $xc $yc]

    set xe [expr {$centre + $to_emitter * $hand}]
    set ye [expr {$oy + $sign * ($ey1 + $ey2) / 2.0}]
    stack $xe $ye 2 3
    set pin_at($name,E) [list $xe $ye]
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# a base tied to its collector on metal3, round the side away from the emitter
proc tie {name} {
    global pin_at
    lassign $pin_at($name,B) xb yb
    lassign $pin_at($name,C) xc yc
    lassign $pin_at($name,E) xe
    set x [expr {$xc + ($xe > $xc ? -0.7 : 0.7)}]
    wire m3 $xb $yb $x $yb
    wire m3 $x $yb $x $yc
    wire m3 $x $yc $xc $yc
}

# a single finger is labelled D and S, several D0, S1 and on
proc mos_cell {kind size} {
    lassign $size width length fingers cover
    set drain [expr {$fingers > 1 ? "D0" : "D"}]
    set source [expr {$fingers > 1 ? "S1" : "S"}]
    set cell [generated_cell sg13_lv_$kind [list w [expr {double($width) / $fingers}] l $length nf $fingers \
        conn_gates 1 guard 1 viasrc 0 viadrn 0 viagate 100 diffcov $cover] [list $drain $source G B]]
    return [list $cell $drain $source]
}

# MOS strapped on metal2, drains above the middle and sources below (or the other way round),
# within the part of the fingers that the contacts cover; the device is centred on x with its
# box from y up
proc mos {name kind size x y {drains_low 0}} {
    global label_at pin_at pad cut
    lassign $size width length fingers cover
    set finger_width [expr {double($width) / $fingers}]
    if {$finger_width < 1.5} {
        error "$name: fingers of $finger_width um leave no room between the drain strap and the gate pad"
    }
    lassign [mos_cell $kind $size] cell drain source
    lassign $label_at($cell,bbox) left bottom right top
    set x [expr {$x - ($left + $right) / 2.0}]
    set y [expr {$y - $bottom}]
    place $cell $name $x $y
    lassign $label_at($cell,$drain) x0
    lassign $label_at($cell,$source) x1
    lassign $label_at($cell,G) - yg
    lassign $label_at($cell,B) - yb
    set pitch [expr {$x1 - $x0}]
    set centre [expr {$x + $x0 + $fingers * $pitch / 2.0}]

    # on a narrow device the straps reach past the guard ring so that all four pads fit
    set ring_left [expr {min($x + $left + 0.1, $centre - 1.375)}]
    set ring_right [expr {max($x + $right - 0.1, $centre + 1.375)}]
    set offset [expr {($drains_low ? -1 : 1) * min($finger_width / 4.0, $cover * $finger_width / 200.0 - 0.25)}]
    if {2 * abs($offset) < $pad + 0.21} {
        error "$name: contacts over $cover % of the fingers leave no room for both straps"
    }
    set yd [expr {$y + $offset}]
    set ys [expr {$y - $offset}]
    rect m2 $ring_left [expr {$yd - $pad / 2}] $ring_right [expr {$yd + $pad / 2}]
    rect m2 $ring_left [expr {$ys - $pad / 2}] $ring_right [expr {$ys + $pad / 2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        square via1 [expr {$x + $x0 + $i * $pitch}] [expr {$i % 2 ? $ys : $yd}] $cut
    }

    # pads of gate, drain, source and bulk from the middle, mirrored in the x_n half; where the gate
    # leads up and the drain down, the gate pad moves over the drain's, away from the source's stub
    set offsets [expr {$drains_low == 2 ? {0.975 0.975 -0.325 -0.975} : {0.325 0.975 -0.325 -0.975}}]
    lassign [lmap offset $offsets {expr {$centre > 0 ? -$offset : $offset}}] to_gate to_drain to_source to_bulk

    # the generator's gate bars on metal2 are covered whole, so that no notch is left
    set xg [expr {$centre + $to_gate}]
    set bar_left [expr {min($x + $x0 + 0.5 * $pitch - 0.26, $xg - $pad / 2)}]
    set bar_right [expr {max($x + $x0 + ($fingers - 0.5) * $pitch + 0.26, $xg + $pad / 2)}]
    rect m2 $bar_left [expr {$y + $yg - $pad / 2}] $bar_right [expr {$y + $yg + $pad / 2}]
    rect m2 $bar_left [expr {$y - $yg - $pad / 2}] $bar_right [expr {$y - $yg + $pad / 2}]
    foreach terminal {G D S} xt [list $xg [expr {$centre + $to_drain}] [expr {$centre + $to_source}]] \
            yt [list [expr {$y + $yg}] $yd $ys] {
        stack $xt $yt 2 3
        set pin_at($name,$terminal) [list $xt $yt]
    }

    # the guard ring is too narrow for a via, so its pad sits just under it
    set xb [expr {$centre + $to_bulk}]
    set ring [expr {$y + $yb}]
    set yb [expr {$ring - 0.25}]
    rect m1 [expr {$xb - 0.19}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] $ring
    rect m1 [expr {min($xb - 0.19, $centre)}] [expr {$ring - 0.16}] [expr {max($xb + 0.19, $centre)}] $ring
    stack $xb $yb 1 3
    set pin_at($name,B) [list $xb $yb]
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# rsil in segments side by side, joined head to head into one series resistor; the device is
# centred on x and y, and R1 and R2 are the free heads of the first and the last segment, on top
# unless the resistor is drawn heads down. A lying resistor is turned a quarter clockwise, its
# heads to the right (or left). Every segment adds two heads' resistance, so long resistors lie
# in one piece where they fit.
proc turned {lying x y u v} {
    return [expr {$lying ? [list [expr {$x + $v}] [expr {$y - $u}]] : [list [expr {$x + $u}] [expr {$y + $v}]]}]
}

proc resistor {name size x y {down 0}} {
    global pin_at
    lassign $size width length segments lying
    set lying [expr {$lying eq "lying"}]
    set piece [expr {$length / double($segments)}]
    set cell [generated_cell rsil [list w $width l $piece nx $segments bar 0 guard 0] {}]
    place $cell $name $x $y [expr {$lying ? 90 : ""}]
    set pitch [expr {$width + 0.18}]
    set head [expr {($down ? -1 : 1) * ($piece / 2.0 + 0.2)}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set u [expr {($k - ($segments - 1) / 2.0) * $pitch}]
        set v [expr {$k % 2 ? $head : -$head}]
        rect m1 {*}[turned $lying $x $y $u [expr {$v - 0.105}]] {*}[turned $lying $x $y [expr {$u + $pitch}] [expr {$v + 0.105}]]
        rect m2 {*}[turned $lying $x $y $u [expr {$v - 0.145}]] {*}[turned $lying $x $y [expr {$u + $pitch}] [expr {$v + 0.145}]]
    }
    set last [expr {($segments - 1) / 2.0 * $pitch}]
    set pin_at($name,R1) [turned $lying $x $y -$last $head]
    set pin_at($name,R2) [turned $lying $x $y $last [expr {$segments % 2 ? -$head : $head}]]
    foreach end {R1 R2} {
        stack {*}$pin_at($name,$end) 2 3
    }

    # both heads of an even lying resistor sit over each other, so the first is led further out
    if {$lying && $segments % 2 == 0} {
        lassign $pin_at($name,R1) x1 y1
        set x2 [expr {$x1 + ($head > 0 ? 0.7 : -0.7)}]
        wire m3 $x1 $y1 $x2 $y1
        set pin_at($name,R1) [list $x2 $y1]
        stack $x2 $y1 3 3
    }
    set extent [list [expr {$segments * $pitch}] [expr {2 * abs($head) + 0.2}]]
    return [expr {$lying ? [lreverse $extent] : $extent}]
}

# cap_cmim centred on x and y; the top plate leaves on a TopMetal1 tab under the unit
proc cap {name x y} {
    global cap_unit label_at pin_at
    lassign $cap_unit width length
    set cell [generated_cell cap_cmim [list w $width l $length] {}]
    lassign $label_at($cell,bbox) - bottom
    place $cell $name $x $y
    set yt [expr {$y + $bottom - 1.3}]
    rect m6 [expr {$x - 0.9}] [expr {$yt - 0.95}] [expr {$x + 0.9}] [expr {$y + $bottom + 1.6}]
    square m5 $x $yt 0.9
    square m4 $x $yt 0.5
    square m3 $x $yt 0.5
    square via5 $x $yt 0.62
    square via4 $x $yt 0.3
    square via3 $x $yt 0.3
    set pin_at($name,C1) [list $x $yt]
}

# an integrator device from its table, centred on x with its box from y up; gives width and height
proc device {name x y {flip 0}} {
    global integrator pin_at
    lassign [dict get $integrator $name] kind size terminals
    set instance integrator_$name
    switch $kind {
        npn {set extent [npn $instance $size $x $y $flip]}
        rsil {
            lassign $size width length segments lying
            set half [expr {$lying eq "lying" ? $segments * ($width + 0.18) / 2.0 : $length / $segments / 2.0 + 0.4}]
            set extent [resistor $instance $size $x [expr {$y + $half}] $flip]
        }
        default {set extent [mos $instance $kind $size $x $y $flip]}
    }

    # a clamp's base is tied to its collector, so only its collector is wired
    if {$kind eq "npn" && [dict get $terminals B] eq "vcc" && [dict get $terminals C] eq "vcc"} {
        tie $instance
        dict unset terminals B
    }
    record $instance $terminals
    return $extent
}

# p places of a mirrored common-centroid row of count units a side about a middle that holds
# no unit: the signs of the places 1 to count whose first moment is zero
proc centroid_places {count} {
    for {set mask 0} {$mask < 1 << $count} {incr mask} {
        set places [lmap k [lsearch -all [lrepeat $count x] x] {expr {$mask >> $k & 1 ? $k + 1 : -$k - 1}}]
        if {[tcl::mathop::+ {*}$places] == 0} {
            return $places
        }
    }
    error "no common-centroid order for $count units a side"
}

# build
drc off
load core
set integrator [dict create]
foreach {name size terminals} $integrator_npn {
    dict set integrator $name [list npn $size $terminals]
}
foreach {name kind size terminals} $integrator_mos {
    dict set integrator $name [list $kind $size $terminals]
}
foreach {name size terminals} $integrator_rsil {
    dict set integrator $name [list rsil $size $terminals]
}

set npn_pitch [expr {6.7 + $npn_gap}]
proc column {side k} {
    global centre_gap npn_pitch
    return [expr {($side eq "p" ? -1 : 1) * ($centre_gap / 2.0 + ($k + 0.5) * $npn_pitch)}]
}
set half_width [expr {$centre_gap / 2.0 + $gm_side * $npn_pitch}]
set gnd_riser [expr {([column n 5] + [column n 6]) / 2.0}]
set vcc_riser [expr {$gnd_riser + 1.4}]

# heights of the gm and switch part, from the bottom
set npn_height 7.11
set collector_lines {ia_p ia_n ib_n ib_p}
set y_collectors 2.0
set y_lower [expr {$y_collectors + [llength $collector_lines] * $quiet_pitch}]
set shared_lines {inp inn ea_p ea_n eb_p eb_n}
set y_shared [expr {$y_lower + $npn_height + 0.8}]
set y_upper [expr {$y_shared + [llength $shared_lines] * $line_pitch + 0.5}]
set y_emitters [expr {$y_upper + $npn_height + 0.8}]
set trk_lines {trka_p trka_n trkb_p trkb_n}
set y_quads [expr {$y_emitters + 6 * $quiet_pitch + 0.3}]

# gm: two rows, the lower one flipped so that both rows face one shared set of base and emitter
# lines; each row half holds an ABBA of one side of pair A and one side of pair B, and the
# lower row holds the other sides, so that all four centroids meet on the axis
set rows_of_sides {
    upper {p {an bp} n {ap bn}}
    lower {p {ap bn} n {an bp}}
}
set count [dict create an 0 ap 0 bn 0 bp 0]
foreach row {upper lower} {
    foreach side {p n} {
        lassign [dict get $rows_of_sides $row $side] first second
        for {set k 0} {$k < $gm_side} {incr k} {
            set kind [expr {$k % 4 == 0 || $k % 4 == 3 ? $first : $second}]
            lassign [dict get $gm_sides $kind] pair offset collector base emitter
            dict incr count $kind
            set name gm_$pair[expr {$offset - 1 + [dict get $count $kind]}]
            npn $name $gm_npn [column $side $k] [expr {$row eq "upper" ? $y_upper : $y_lower}] [expr {$row eq "lower"}]
            record $name [list C $collector B $base E $emitter]
            lappend gm_row($row) $name
        }
    }
}

# switch: quad A and B of the x_p half, each doubled, mirrored into the x_n half;
# the devices on x sit next to the axis
set quad_order {QA1 QB3 QB3 QA1 QA2 QB4 QB4 QA2}
set quad_mirror {QA1 QA3 QB3 QB1 QA2 QA4 QB4 QB2}
set copies [dict create]
foreach side {p n} {
    foreach quad $quad_order k [lsearch -all $quad_order *] {
        if {$side eq "n"} {
            set quad [dict get $quad_mirror $quad]
        }
        dict incr copies $quad
        set name switch_${quad}_[dict get $copies $quad]
        npn $name $quad_npn [column $side $k] $y_quads
        record $name [dict get $quads $quad]
    }
}

# gm resistors stand at the outer ends of the gm rows; R1 is the upper head
set gm_resistors {
    p {RDA {degeneration ea_p ea_n} RTAP {gm_tail ea_p gnd} RTBP {gm_tail eb_p gnd}
       RTP {termination inp vcmi} RTN {termination inn vcmi}}
    n {RDB {degeneration eb_p eb_n} RTAN {gm_tail ea_n gnd} RTBN {gm_tail eb_n gnd}}
}
set y_middle [expr {($y_lower + $y_upper + $npn_height) / 2.0}]
dict for {side resistors} $gm_resistors {
    set sign [expr {$side eq "p" ? -1 : 1}]
    set x [expr {$half_width + 0.6}]
    foreach {name setting} $resistors {
        lassign $setting size high low
        set width [lindex [set $size] 0]
        set x [expr {$x + $width / 2.0 + 0.9}]
        resistor gm_$name [concat [set $size] 1] [expr {$sign * $x}] $y_middle
        record gm_$name [list R1 $high R2 $low]
        set x [expr {$x + $width / 2.0}]
    }
}

# shared base and emitter lines between the gm rows
foreach net $shared_lines {
    set y [expr {$y_shared + [lsearch $shared_lines $net] * $line_pitch}]
    bus $net $y [pads $net {gm_*}]
    if {$net in {inp inn}} {
        label_port $net metal4 0 $y
    }
}

# collectors of the lower row run under it to the axis and rise there to the quads' emitter lines
# of their own half, which the upper row's collectors reach directly
set risers {ia_p -0.6 ib_n -1.5 ia_n 0.6 ib_p 1.5}
foreach net $collector_lines {
    set y [expr {$y_collectors + [lsearch $collector_lines $net] * $quiet_pitch}]
    set x [dict get $risers $net]
    bus $net $y [pads $net $gm_row(lower)] $x
    set y_top [expr {$y_emitters + ($net in {ib_n ib_p}) * $quiet_pitch}]
    riser $x $y $y_top
    bus $net $y_top [concat [pads $net $gm_row(upper)] [pads $net {switch_*}]] $x
}

# quad bases
foreach net $trk_lines {
    set y [expr {$y_emitters + (2 + [lsearch $trk_lines $net]) * $quiet_pitch}]
    bus $net $y [pads $net {switch_*}]
    label_port $net metal4 [lindex [pads $net {switch_*}] 0 0] $y
}

# gm tails and terminations under the collector lines
set y_gnd_gm 0.3
foreach side {p n} {
    supply_bus gnd $y_gnd_gm [pads gnd {gm_*} $side] $side
}
set y [expr {$y_gnd_gm + $line_pitch}]
bus vcmi $y [pads vcmi]
label_port vcmi metal4 [expr {([lindex [pads vcmi] 0 0] + [lindex [pads vcmi] 1 0]) / 2.0}] $y

# integration nodes: metal4 lines over the quads join the quad collectors, the cap_cmim units and
# the switches, and the outer quads' collectors take vcc beside them. Over the lines the switches
# sit in the middle of the cap_cmim row, the node switches beside the across switch and the units
# in common centroid outside them; the switches' sources and wells take vcc over the row.
set y_nodes [expr {$y_quads + $npn_height + 0.8}]
proc node_y {net} {
    global y_nodes quiet_pitch
    return [expr {$y_nodes + ($net eq "x_n") * $quiet_pitch}]
}
set y_caps [expr {[node_y x_n] + 0.9 + 4.8}]
set y_switches [expr {$y_caps - 3.5}]

set across [lindex [mos_cell pmos [lindex [dict get $integrator MRA] 1]] 0]
set node_switch [lindex [mos_cell pmos [lindex [dict get $integrator MRP] 1]] 0]
set across [expr {[lindex $label_at($across,bbox) 2] - [lindex $label_at($across,bbox) 0]}]
set node_switch [expr {[lindex $label_at($node_switch,bbox) 2] - [lindex $label_at($node_switch,bbox) 0]}]
set switch_top 0
foreach {name x} [list MRA 0 MRP [expr {-$across / 2.0 - 1.0 - $node_switch / 2.0}] \
        MRN [expr {$across / 2.0 + 1.0 + $node_switch / 2.0}]] {
    lassign [device $name $x $y_switches 2] - height
    set switch_top [expr {max($switch_top, $y_switches + $height)}]
}
set switch_edge [expr {$across / 2.0 + 2.0 + $node_switch}]

set cap_pitch 7.6
set p_places [centroid_places $cap_side]
set count [dict create p 0 n 0 d 0]
foreach place [concat [lsearch -all [lrepeat $cap_side x] x] $cap_side] {
    foreach sign {-1 1} {
        set slot [expr {$sign * ($place + 1)}]
        set kind [expr {$place == $cap_side ? "d" : ($slot in $p_places ? "p" : "n")}]
        set x [expr {$sign * ($switch_edge + 3.5 + $place * $cap_pitch)}]
        dict incr count $kind
        set name integrator_[string toupper C$kind][dict get $count $kind]
        cap $name $x $y_caps
        if {$kind eq "d"} {
            # a dummy's top plate is tied to its own bottom plate
            wire m5 $x [lindex $pin_at($name,C1) 1] $x [expr {$y_caps - 3.0}] 0.9
        } else {
            record $name [list C1 x_$kind]
        }
    }
}

# bottom plates joined on metal5 on each side of the switches and led to the gnd risers
set cap_edge [expr {$switch_edge + $cap_side * $cap_pitch + 7.0}]
foreach sign {-1 1} {
    rect m5 [expr {$sign * $cap_edge}] [expr {$y_caps - 3.5}] [expr {$sign * $switch_edge}] [expr {$y_caps + 3.5}]
    wire m5 [expr {$sign * ($cap_edge - 0.6)}] [expr {$y_caps - 3.1}] [supply gnd $sign] [expr {$y_caps - 3.1}] 0.6
}

foreach side {p n} {
    set x_riser($side) [expr {($side eq "p" ? -1 : 1) * ($switch_edge - 0.5)}]
    bus x_$side [node_y x_$side] [pads x_$side {switch_* integrator_C* integrator_MR*}] $x_riser($side)
    supply_bus vcc [node_y x_p] [pads vcc {switch_*} $side] $side
}

# followers: four a side under and four over one shared line pair, the lower row flipped, so
# that all bases meet on one x line and all emitters on one out line; beside them the clamp
# under the line and the tail, flipped, over it
set y_gate [expr {max($y_caps + 3.5, $switch_top) + 0.8}]
set y_followers [expr {$y_gate + 3.2 + $quiet_pitch + 0.6}]
set follower_pitch [expr {7.74 + $npn_gap}]
set y_node_top [expr {$y_followers + 7.2 + 0.8}]
set y_out [expr {$y_node_top + $quiet_pitch}]
set y_upper_followers [expr {$y_out + 0.8}]
foreach side {p n} {
    set sign [expr {$side eq "p" ? -1 : 1}]
    for {set k 0} {$k < $follower_side} {incr k} {
        set row [expr {$k < $follower_side / 2 ? "lower" : "upper"}]
        set x [expr {$sign * ($centre_gap / 2.0 + ($k % ($follower_side / 2) + 0.5) * $follower_pitch)}]
        set name integrator_QF$side[expr {$k + 1}]
        npn $name $follower_npn $x [expr {$row eq "lower" ? $y_followers : $y_upper_followers}] [expr {$row eq "lower"}]
        record $name [list C vcc B x_$side E out$side]
        lappend follower_row($row) $name
    }
    set outer [expr {abs($x) + 3.87 + 1.2}]
    device [expr {$side eq "p" ? "QCP" : "QCN"}] [expr {$sign * ($outer + 3.35)}] $y_followers 1
    device [expr {$side eq "p" ? "QTP" : "QTN"}] [expr {$sign * ($outer + 3.87)}] $y_upper_followers 1
}
lappend follower_row(lower) integrator_QCP integrator_QCN
lappend follower_row(upper) integrator_QTP integrator_QTN

# x rises from the line over the quads to the line between the follower rows
foreach side {p n} {
    set x $x_riser($side)
    riser $x [node_y x_$side] $y_node_top
    bus x_$side $y_node_top [pads x_$side {integrator_Q*}] $x
    label_port x_$side metal4 [expr {$x * 1.5}] $y_node_top
    set outs [pads out$side]
    bus out$side $y_out $outs
    label_port out$side metal4 [lindex [lsort -real -index 0 $outs] [expr {$side eq "p" ? 0 : "end"}] 0] $y_out
}

# over the followers: their collectors, the tails' bases and emitters, and the tail resistors
# lying over the lines, one over the other, each with its head for the emitter over its tail
set top_lines {vcc vbn et gnd}
proc top_y {net} {
    global y_upper_followers top_lines line_pitch
    return [expr {$y_upper_followers + 9.5 + [lsearch $top_lines $net] * $line_pitch}]
}
foreach side {p n} {
    set sign [expr {$side eq "p" ? -1 : 1}]
    set load [expr {$side eq "p" ? "RTP" : "RTN"}]
    lassign [lindex [dict get $integrator $load] 1] - length
    set x [expr {[lindex [pads et$side integrator_QT?] 0 0] - $sign * ($length / 2.0 + 0.2)}]
    lassign [device $load $x [expr {[top_y gnd] + 0.8 + ($side eq "n") * 2.6}] [expr {$side eq "p"}]] - height
    supply_bus vcc [top_y vcc] [pads vcc $follower_row(upper) $side] $side
    bus et$side [top_y et] [pads et$side]
}
set y_top [expr {[top_y gnd] + 0.8 + 2.6 + $height}]
supply_bus gnd [top_y gnd] [pads gnd {integrator_RT?}] {p n}
supply_bus vcc [expr {$y_gate + 3.2}] [pads vcc [concat $follower_row(lower) integrator_MR?]] {p n}

# reset driver and bias mirror, right of the node switches, in rows from the bottom with the lines
# of each row pair between them; vbn reaches the core on a riser at the block's left edge
set x_block 50.5
set vbn_riser 49.3
set driver_right 0
proc driver_row {y names} {
    global x_block driver_right integrator device_box label_at
    set x $x_block
    set top $y
    foreach name $names {
        lassign [dict get $integrator $name] kind size
        switch $kind {
            npn {lassign $device_box([npn_cell $size]) left - right}
            rsil {lassign [list 0 - [expr {[lindex $size 3] eq "lying" ? [lindex $size 1] + 0.9 : [lindex $size 2] * ([lindex $size 0] + 0.18)}]] left - right}
            default {lassign $label_at([lindex [mos_cell $kind $size] 0],bbox) left - right}
        }
        set width [expr {$right - $left + ($kind in {pmos nmos} ? 0.6 : 0)}]
        lassign [device $name [expr {$x + $width / 2.0}] $y [expr {$name eq "MU"}]] - height
        set x [expr {$x + $width + 1.2}]
        set top [expr {max($top, $y + $height)}]
    }
    set driver_right [expr {max($driver_right, $x)}]
    return $top
}

# the driver pair's collectors meet the switches' gate line itself, so that the gate runs on one
# straight line, and the lying load resistors sit just over that line; the tail sink sits on top of
# the block with the mirror and reaches the pair's emitters on a riser at the block's right edge,
# and the long mirror resistors lie along the top of the core
set y_pair [expr {$y_gate - 0.8 - 11.2}]
set pair_lines {tail rst_n rst_p}
proc pair_y {net} {
    global y_pair pair_lines line_pitch
    return [expr {$y_pair - 0.6 - (2 - [lsearch $pair_lines $net]) * $line_pitch}]
}
if {[pair_y tail] < [node_y x_p] + 1.0} {
    error "the driver pair's lines reach the node lines"
}
driver_row $y_pair {QSA QSB}
proc switch_y {net} {
    global y_gate quiet_pitch line_pitch
    return [expr {$y_gate + [dict get [list gate 0 pg $quiet_pitch cl [expr {$quiet_pitch + $line_pitch}] vcc 3.2] $net]}]
}
set y [driver_row [expr {[switch_y vcc] + 0.6}] {RLOAD RPG}]
set y_driver_vcc [expr {[driver_row [expr {$y + 0.8}] {MU RCL QCL QPC}] + 0.8}]
set y_driver_vbn [expr {$y_driver_vcc + $line_pitch}]
set mirror_lines {pm pd sref md tail gnd}
set y_mirror [expr {[driver_row [expr {$y_driver_vbn + 0.6}] {MM1 MM2 QREF}] + 0.8}]
proc mirror_y {net} {
    global y_mirror mirror_lines line_pitch
    return [expr {$y_mirror + [lsearch $mirror_lines $net] * $line_pitch}]
}
set y_strip [expr {max([driver_row [expr {[mirror_y gnd] + 0.6}] {MNT MN1}], $y_top) + 0.8}]
lassign [lindex [dict get $integrator RREF] 1] - length
device RREF [expr {-$gnd_riser + $length / 2.0 + 0.2}] $y_strip
lassign [lindex [dict get $integrator RDROP] 1] - length
device RDROP [expr {$x_block + 2.0 - $length / 4.0 - 0.2}] [expr {$y_strip + 1.4}]

# the reference resistor's far head lands on the gnd riser itself
stack {*}$pin_at(integrator_RREF,R2) 3 5

set pair {integrator_QSA integrator_QSB}
foreach net $pair_lines {
    bus $net [pair_y $net] [pads $net $pair] [expr {$net eq "tail" ? $driver_right : {}}]
    if {$net in {rst_p rst_n}} {
        label_port $net metal4 [lindex [pads $net $pair] 0 0] [pair_y $net]
    }
}
bus gate $y_gate [pads gate]
label_port gate metal4 0 $y_gate
foreach net {pg cl} {
    bus $net [switch_y $net] [pads $net]
}
supply_bus vcc [switch_y vcc] [pads vcc {integrator_RLOAD integrator_RPG integrator_MU}] n
supply_bus vcc $y_driver_vcc [pads vcc {integrator_QCL integrator_QPC integrator_MM?}] n
bus vbn $y_driver_vbn [pads vbn integrator_QREF] $vbn_riser
set mirror {integrator_MM? integrator_RDROP integrator_RREF integrator_QREF integrator_MN*}
foreach net $mirror_lines {
    switch $net {
        gnd {supply_bus gnd [mirror_y gnd] [pads gnd {integrator_MN*}] n}
        tail {bus tail [mirror_y tail] [pads tail $mirror] $driver_right}
        default {bus $net [mirror_y $net] [pads $net $mirror]}
    }
}
riser $driver_right [pair_y tail] [mirror_y tail]

# vbn joins the follower tails on the line over the followers and the reference in the block
riser $vbn_riser [top_y vbn] $y_driver_vbn
bus vbn [top_y vbn] [pads vbn {integrator_QT?}] $vbn_riser
label_port vbn metal4 0 [top_y vbn]

# supply risers
foreach sign {-1 1} {
    wire m5 [expr {$sign * $vcc_riser}] $y_nodes [expr {$sign * $vcc_riser}] [expr {max([top_y vcc], $y_driver_vcc)}] 0.6
    wire m5 [expr {$sign * $gnd_riser}] $y_gnd_gm [expr {$sign * $gnd_riser}] [expr {$sign < 0 ? $y_strip : [mirror_y gnd]}] 0.6
}
label_port vcc metal5 $vcc_riser [top_y vcc]
label_port gnd metal5 $gnd_riser [top_y gnd]

gds write $output
puts "core written to $output"
quit -noprompt
