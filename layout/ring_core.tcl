snap internal

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set part [expr {[info exists env(LAYOUT_PART)] ? $env(LAYOUT_PART) : "all"}]
file mkdir $out_dir
set out_dir [file normalize $out_dir]

# geometry helpers, in um

proc um {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via23 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2 $x $y
    via3 $x $y
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc tap_strip {kind x1 x2 yc} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 [expr {$yc - 0.4}] $x2 [expr {$yc + 0.4}]
    rect locali [expr {$x1 + 0.04}] [expr {$yc - 0.33}] [expr {$x2 - 0.04}] [expr {$yc + 0.3}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.28}] [expr {$x2 - 0.12}] [expr {$yc - 0.1}]
    rect metal1 $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.3}]
    rect mcon [expr {$x1 + 0.12}] [expr {$yc + 0.05}] [expr {$x2 - 0.12}] [expr {$yc + 0.23}]
}

# a small tie under a supply line; the n kind stays on local interconnect, fed through its well
proc tie_patch {kind x y with_metal} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect locali [expr {$x - 0.25}] [expr {$y - 0.26}] [expr {$x + 0.25}] [expr {$y + 0.26}]
    rect $cont [expr {$x - 0.09}] [expr {$y - 0.09}] [expr {$x + 0.09}] [expr {$y + 0.09}]
    if {$with_metal} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect mcon [expr {$x - 0.09}] [expr {$y - 0.09}] [expr {$x + 0.09}] [expr {$y + 0.09}]
        via1 $x $y
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# kit devices
# a device is placed by its centre x and by its diffusion edge on the gate side: the top edge,
# or the bottom edge when flipped. The record gives its stripes and gate landing.

proc mos {name type w l nf cx yedge {flip 0} {mirror 0}} {
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params botc 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    select cell $name
    if {$flip} { upsidedown }
    if {$mirror} { sideways }
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) / 200.0}]
    set height [expr {($ury - $lly) / 200.0}]
    if {$type eq "nfet"} { set inset 0.46; set pad {0.16 0.39}; set bar {0.11 0.44} } \
        else { set inset 0.505; set pad {0.205 0.435}; set bar {0.11 0.485} }
    if {$flip} {
        set bottom $yedge
        set top [expr {$yedge + $w}]
        set y0 [expr {$bottom - $inset}]
        set pad_y [list [expr {$bottom - [lindex $pad 1]}] [expr {$bottom - [lindex $pad 0]}]]
        set bar_y [list [expr {$bottom - [lindex $bar 1]}] [expr {$bottom - [lindex $bar 0]}]]
        set far_y [list [expr {$top + [lindex $pad 0]}] [expr {$top + [lindex $pad 1]}]]
    } else {
        set top $yedge
        set bottom [expr {$yedge - $w}]
        set y0 [expr {$top + $inset - $height}]
        set pad_y [list [expr {$top + [lindex $pad 0]}] [expr {$top + [lindex $pad 1]}]]
        set bar_y [list [expr {$top + [lindex $bar 0]}] [expr {$top + [lindex $bar 1]}]]
        set far_y [list [expr {$bottom - [lindex $pad 1]}] [expr {$bottom - [lindex $pad 0]}]]
    }
    move to [um [expr {$cx - $width / 2.0}]] [um $y0]
    select clear
    set pitch [expr {$nf == 1 ? $l + 0.29 : ($l < 0.2 ? 0.48 : 0.59)}]
    set stripes {}
    set side [expr {$mirror ? -1 : 1}]
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$cx + $side * ($i - $nf / 2.0) * $pitch}] }
    set reach [expr {($nf - 1) * $pitch / 2.0}]

    # join the fingers' gates on the landing side
    # at l = 0.15 the kit alternates gate contacts top and bottom; the far ones get a bar too,
    # since a lone contact pad is under metal1's minimum area.
    if {$nf > 1 && $l < 0.2} {
        rect poly [expr {$cx - $reach - 0.165}] [lindex $bar_y 0] [expr {$cx + $reach + 0.165}] [lindex $bar_y 1]
        rect metal1 [expr {$cx - $reach - 0.145}] [lindex $far_y 0] [expr {$cx + $reach + 0.145}] [lindex $far_y 1]
    }
    rect metal1 [expr {$cx - $reach - 0.145}] [lindex $pad_y 0] [expr {$cx + $reach + 0.145}] [lindex $pad_y 1]
    return [dict create stripes $stripes bottom $bottom top $top pad $pad_y]
}

# a via from stripe i of a device to metal2 at height y, stretching the stripe where needed
proc tie {device i y} {
    set x [lindex [dict get $device stripes] $i]
    set lo [expr {min([dict get $device bottom], $y - 0.16)}]
    set hi [expr {max([dict get $device top], $y + 0.16)}]
    rect metal1 [expr {$x - 0.115}] $lo [expr {$x + 0.115}] $hi
    via1 $x $y
}

proc stripes_of {device parity} {
    set picked {}
    set i 0
    foreach x [dict get $device stripes] {
        if {$i % 2 == $parity} { lappend picked $i }
        incr i
    }
    return $picked
}

proc tie_all {device parity y} {
    foreach i [stripes_of $device $parity] { tie $device $i $y }
}

# floorplan

set x0 4.5
set column 30.0
set bank 15.0
set width [expr {2 * $x0 + 4 * $column}]
set nodes {p0 p1 p2 p3 p4 p5 p6 p7}

set vn_y 7.475
set well_tie_y 24.3
set vp_y 25.385
set starve_p_bottom 25.705
set starve_p_drain_y 29.0
set vdd_y 34.4
set channel_y0 36.8
set channel_pitch 1.3
set channel_top [expr {$channel_y0 + 16 * $channel_pitch + 0.15}]
set track_order {p0 p4 p1 p5 p2 p6 p3 p7}
foreach node $track_order n {1 3 5 7 9 11 13 15} {
    set track($node) [expr {$channel_y0 + $n * $channel_pitch}]
}

set tap_low 12.2
set tap_high [expr {$channel_top + 0.4}]

# columns run stage 0, 1, 3, 2 from the left, with stage 2's halves swapped: every node's two taps
# then lie within 64.5 um, where a straight row's wrap from stage 3 to stage 0 spans 109.5 um.
array set column_pos {0 0 1 1 2 3 3 2}
array set column_flip {0 0 1 0 2 1 3 0}

proc column_x {k} { global x0 column column_pos; return [expr {$x0 + $column_pos($k) * $column}] }
proc slot_at {k slot} {
    global slot_x column column_flip
    set x $slot_x($slot)
    if {$column_flip($k)} { set x [expr {$column - $x}] }
    return [expr {[column_x $k] + $x}]
}
proc node_of {k slot} {
    switch $slot {
        outp { return "p$k" }
        outn { return "p[expr {$k + 4}]" }
        inp { return [expr {$k == 0 ? "p7" : "p[expr {$k - 1}]"}] }
        inn { return [expr {$k == 0 ? "p3" : "p[expr {$k + 3}]"}] }
    }
}
array set slot_x {inp 3.0 outn 7.5 outp 22.5 inn 27.0}

load ring_core -silent

# channel: equal trunks between vss shields
for {set k 0} {$k < 4} {incr k} {
    foreach slot {inp outn outp inn} { lappend taps([node_of $k $slot]) [slot_at $k $slot] }
}
set reach 0
foreach node $nodes {
    set reach [expr {max($reach, [tcl::mathfunc::max {*}$taps($node)] - [tcl::mathfunc::min {*}$taps($node)])}]
}
set trunk_length [expr {$reach + 1.0}]
foreach node $nodes {
    set start [expr {min([tcl::mathfunc::min {*}$taps($node)] - 0.5, $width - $x0 + 1.0 - $trunk_length)}]
    set trunk($node) $start
    hwire metal2 $start [expr {$start + $trunk_length}] $track($node) 0.3
}
for {set n 0} {$n <= 16} {incr n 2} {
    hwire metal2 [expr {$x0 - 1.7}] [expr {$width - $x0 + 1.7}] [expr {$channel_y0 + $n * $channel_pitch}] 0.3
}

# every slot's tap spans the channel, so each node carries one output and one input tap of
# equal length, and stage 0's crossed inputs differ from the others only in where their vias land
for {set k 0} {$k < 4} {incr k} {
    foreach slot {inp outn outp inn} {
        set x [slot_at $k $slot]
        vwire metal3 $x $tap_low $tap_high 0.4
        via2 $x $track([node_of $k $slot])
    }
}
foreach {x edge} [list [expr {$x0 - 3.0}] [expr {$x0 - 1.7}] [expr {$width - $x0 + 3.0}] [expr {$width - $x0 + 1.7}]] {
    vwire metal3 $x $tap_low $tap_high 0.4
    via2 $x $channel_y0
    hwire metal2 $x $edge $channel_y0 0.3
}

# bank levels
# the capacitors stand 1.3 um apart, since a MIM's top plate must keep 1.34 um from any unrelated
# metal3. They stand 4 um above the taps: at 1.5 um the lowest plates took up to 1.7 fF from the
# upper trunks, which the lower trunks kept.
set mim_cx 8.2
set mim_order {3 2 1 0 4}
array set mim_size {4 {9.61 9.61} 3 {4.73 9.61} 2 {4.73 4.73} 1 {2.29 4.73} 0 {2.29 2.29}}
array set mim_height {4 10.01 3 10.01 2 5.13 1 5.13 0 2.69}
array set plate_x {4 12.8 3 10.75 2 10.75 1 9.5 0 9.5}
set mim_gap 1.3
set y [expr {$tap_high + 4.0}]
foreach bit $mim_order {
    set mim_bottom($bit) $y
    set y [expr {$y + $mim_height($bit) + $mim_gap}]
}
set stack_top [expr {$y - $mim_gap}]

# bits 0 to 3 keep their switch and keeper beside their capacitor, since lines up the stack to one
# row of devices doubled the plates' 8 fF to the substrate. Their band rails run under each row and
# rise at the block's edges, because metal3 can't pass beside the largest capacitor.
set margin_switch 12.5
set margin_keeper 14.3
set margin_node 12.5
set margin_vss 16.35
set margin_well {13.55 15.05}
array set riser_x [list 0 0.6 1 1.5 2 [expr {$width - 1.5}] 3 [expr {$width - 0.6}]]
array set switch_w {0 0.63 1 1.26 2 2.52 3 2.52 4 3.36}
array set switch_nf {0 1 1 1 2 1 3 2 4 3}
array set keeper_w {0 0.42 1 0.42 2 0.42 3 0.42 4 0.84}

# bit 4 levels, above the stack
set device_x 12.2
set jog_y [expr {$stack_top + 0.9}]
set substrate_tie_y [expr {$stack_top + 2.0}]
set drain_y [expr {$stack_top + 5.6}]
set vss_bar_y [expr {$stack_top + 6.35}]
set switch_top [expr {$stack_top + 6.6}]
set gate_zone_y [expr {$stack_top + 7.23}]
set keeper_bottom [expr {$stack_top + 7.9}]
set keeper_drain_y [expr {$stack_top + 8.9}]
set node_bar_y [expr {$stack_top + 9.7}]
set band_y0 [expr {$stack_top + 10.6}]
set bank_tie_y [expr {$stack_top + 14.6}]
set height [expr {$bank_tie_y + 1.0}]
proc band_y {bit} { global band_y0; return [expr {$band_y0 + 0.6 * $bit}] }

for {set j 0} {$j < 8} {incr j} {
    set bx [expr {$x0 + $j * $bank}]
    set spine [expr {$bx + 7.5}]

    # spine through the top plates
    via3 $spine $tap_high
    vwire metal4 $spine $tap_high $node_bar_y 0.6

    # binary capacitors
    foreach bit {0 1 2 3 4} {
        lassign $mim_size($bit) w l
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $w
        dict set params l $l
        dict set params bconnect 0
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${bit}_$j {*}$params
        select cell c${bit}_$j
        lassign [box values] llx lly urx ury
        move to [um [expr {$bx + $mim_cx - ($urx - $llx) / 400.0}]] [um $mim_bottom($bit)]
        select clear
    }

    # bits 0 to 3 beside their plates
    foreach bit {0 1 2 3} {
        set d [expr {$mim_bottom($bit) + 0.2}]
        set switch [mos s${bit}_$j nfet $switch_w($bit) 0.15 $switch_nf($bit) [expr {$bx + $margin_switch}] $d 1]
        set keeper [mos h${bit}_$j pfet $keeper_w($bit) 0.15 1 [expr {$bx + $margin_keeper}] $d 1]
        set node_y [expr {$d + 0.25}]
        set vss_y [expr {$d + 0.85}]
        set bottom_y [expr {$d + 1.45}]
        tie_all $switch 0 $vss_y
        tie_all $switch 1 $bottom_y
        tie $keeper 0 $node_y
        tie $keeper 1 $bottom_y

        via2 [expr {$bx + $plate_x($bit)}] $bottom_y
        hwire metal2 [expr {$bx + $plate_x($bit)}] [lindex [dict get $keeper stripes] 1] $bottom_y 0.26
        hwire metal2 [lindex [dict get $switch stripes] 0] [expr {$bx + $margin_vss}] $vss_y 0.26

        set gap_y [expr {$mim_bottom($bit) - $mim_gap / 2.0}]
        hwire metal4 $spine [expr {$bx + $margin_node}] $gap_y 0.6
        via23 [expr {$bx + $margin_node}] $gap_y
        vwire metal2 [expr {$bx + $margin_node}] $gap_y $node_y 0.26
        hwire metal2 [expr {$bx + $margin_node}] [lindex [dict get $keeper stripes] 0] $node_y 0.26

        rect metal1 [expr {$bx + $margin_switch - 0.4}] [expr {$d - 0.435}] [expr {$bx + $margin_keeper + 0.3}] [expr {$d - 0.16}]
        vwire metal1 [expr {$bx + $margin_keeper}] $gap_y [expr {$d - 0.3}] 0.3

        tie_patch p [expr {$bx + $margin_vss}] $vss_y 1
        tie_patch p [expr {$bx + $margin_switch - 1.3}] $vss_y 0
        tie_patch n [expr {$bx + $margin_keeper}] [expr {$d + 2.1}] 0
    }
    vwire metal2 [expr {$bx + $margin_vss}] [expr {$mim_bottom(3) + 1.05}] $vss_bar_y 0.3
    rect nwell [expr {$bx + [lindex $margin_well 0]}] [expr {$mim_bottom(3) - 0.8}] \
        [expr {$bx + [lindex $margin_well 1]}] [expr {$switch_top + 1.0}]

    # bit 4 above the stack
    set cx [expr {$bx + $device_x}]
    set strap_x [expr {$cx + 0.24}]
    set plate_y [expr {$stack_top - 0.5}]
    via2 [expr {$bx + $plate_x(4)}] $plate_y
    vwire metal2 [expr {$bx + $plate_x(4)}] $plate_y $jog_y 0.3
    hwire metal2 [expr {$bx + $plate_x(4)}] $strap_x $jog_y 0.3
    vwire metal2 $strap_x $jog_y $drain_y 0.3
    set switch [mos s4_$j nfet $switch_w(4) 0.15 $switch_nf(4) $cx $switch_top]
    set keeper [mos h4_$j pfet $keeper_w(4) 0.15 1 $cx $keeper_bottom 1]
    tie_all $switch 0 $vss_bar_y
    tie_all $switch 1 $drain_y
    set drains [lmap i [stripes_of $switch 1] {lindex [dict get $switch stripes] $i}]
    hwire metal2 [tcl::mathfunc::min {*}$drains $strap_x] [tcl::mathfunc::max {*}$drains $strap_x] $drain_y 0.26
    tie $keeper 1 $keeper_drain_y
    tie $keeper 0 $node_bar_y
    via2 $strap_x $drain_y
    via2 $strap_x $keeper_drain_y
    vwire metal3 $strap_x $drain_y $keeper_drain_y 0.3
    rect metal1 [expr {$cx - 0.65}] [lindex [dict get $switch pad] 0] [expr {$cx + 0.15}] [lindex [dict get $keeper pad] 1]
    via1 [expr {$cx - 0.5}] $gate_zone_y
    via2 [expr {$cx - 0.5}] $gate_zone_y
    vwire metal3 [expr {$cx - 0.5}] $gate_zone_y [band_y 4] 0.3
    via2 [expr {$cx - 0.5}] [band_y 4]
    hwire metal2 [expr {$spine - 0.3}] [expr {$cx + 0.1}] $node_bar_y 0.3
    via23 $spine $node_bar_y
}

# vss and vdd edge buses
foreach x [list [expr {$x0 - 1.7}] [expr {$width - $x0 + 1.7}]] {
    vwire metal2 $x 1.0 $vss_bar_y 0.6
}
foreach x [list 0.6 [expr {$width - 0.6}]] {
    vwire metal4 $x $well_tie_y $bank_tie_y 0.8
}

# bank supplies
hwire metal2 [expr {$x0 - 1.7}] [expr {$width - $x0 + 1.7}] $vss_bar_y 0.3
# the substrate tie breaks around each keeper well and joins the bank's vss line
set from [expr {$x0 - 2.0}]
for {set j 0} {$j < 8} {incr j} {
    set bx [expr {$x0 + $j * $bank}]
    tap_strip p $from [expr {$bx + [lindex $margin_well 0] - 0.4}] $substrate_tie_y
    set from [expr {$bx + [lindex $margin_well 1] + 0.4}]
    via1 [expr {$bx + $margin_vss}] $substrate_tie_y
}
tap_strip p $from [expr {$width - $x0 + 2.0}] $substrate_tie_y
via1 [expr {$x0 - 1.7}] $substrate_tie_y
rect nwell 0 [expr {$switch_top + 0.6}] $width $height
tap_strip n 0.2 [expr {$width - 0.2}] $bank_tie_y
foreach x [list 0.6 [expr {$width - 0.6}]] {
    via1 $x $bank_tie_y
    via23 $x $bank_tie_y
}

# band bus and rails
for {set bit 0} {$bit < 5} {incr bit} {
    hwire metal2 0.45 [expr {$width - 0.45}] [band_y $bit] 0.3
}
foreach bit {0 1 2 3} {
    set y [expr {$mim_bottom($bit) - $mim_gap / 2.0}]
    hwire metal1 $riser_x($bit) [expr {$width - 0.6}] $y 0.3
    hwire metal1 0.6 $riser_x($bit) $y 0.3
    via1 $riser_x($bit) $y
    via2 $riser_x($bit) $y
    vwire metal3 $riser_x($bit) $y [band_y $bit] 0.3
    via2 $riser_x($bit) [band_y $bit]
}

# supply straps and ties
rect metal1 0 0 $width 2.0
tap_strip p 0.3 [expr {$width - 0.3}] 1.0
rect nwell 0 16.0 $width [expr {$vdd_y + 1.8}]
rect metal1 0 [expr {$vdd_y - 1.0}] $width [expr {$vdd_y + 1.0}]
tap_strip n 0.3 [expr {$width - 0.3}] $vdd_y
foreach x [list [expr {$x0 - 1.7}] [expr {$width - $x0 + 1.7}]] { via1 $x 1.0 }

# the pfets' lower edge lies over 15 um from the strap's tie, so a second tie runs above them,
# fed from the strap through the vdd edge buses.
tap_strip n 0.3 [expr {$width - 0.3}] $well_tie_y
foreach x [list 0.6 [expr {$width - 0.6}]] {
    foreach y [list $well_tie_y $vdd_y] {
        via1 $x $y
        via23 $x $y
    }
}

# ports in the schematic's order
port_label vdd metal1 0 [expr {$vdd_y - 1.0}] 2.0 [expr {$vdd_y + 1.0}]
port_label vss metal1 0 0 2.0 2.0
port_label vn metal1 0 [expr {$vn_y - 0.115}] 2.0 [expr {$vn_y + 0.115}]
port_label vp metal1 0 [expr {$vp_y - 0.115}] 2.0 [expr {$vp_y + 0.115}]
for {set bit 0} {$bit < 5} {incr bit} {
    set y [band_y $bit]
    port_label band$bit metal2 [expr {$x0 - 0.5}] [expr {$y - 0.15}] [expr {$x0 + 0.5}] [expr {$y + 0.15}]
}
foreach node $nodes {
    port_label $node metal2 $trunk($node) [expr {$track($node) - 0.15}] [expr {$trunk($node) + 1.0}] [expr {$track($node) + 0.15}]
}

# control lines
hwire metal1 0.115 [expr {$width - 0.115}] $vn_y 0.23
hwire metal1 0.115 [expr {$width - 0.115}] $vp_y 0.23

proc save_views {} {
    global out_dir
    select top cell
    cd $out_dir
    writeall force
    gds write ring_core.gds
}

if {$part eq "nodes"} {
    save_views
    quit -noprompt
}

# stages, halves mirrored
set n_top 14.5
set p_bottom 17.0
set rail_n_y 10.45
set out_n_y 12.5
set out_p_y 18.0
set rail_p_y 20.5
set link_low 15.3
set link_high 16.1
set in_y 15.73

for {set k 0} {$k < 4} {incr k} {
    set cx0 [expr {[column_x $k] + 15.0}]

    set starve_n [mos xsn_$k nfet 4.4 0.3 10 $cx0 7.2]
    tie_all $starve_n 1 4.9
    foreach i [stripes_of $starve_n 0] {
        set x [lindex [dict get $starve_n stripes] $i]
        rect metal1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [dict get $starve_n top]
    }
    hwire metal2 [lindex [dict get $starve_n stripes] 1] [lindex [dict get $starve_n stripes] end-1] 4.9 0.3

    set starve_p [mos xsp_$k pfet 6.6 0.3 20 $cx0 $starve_p_bottom 1]
    tie_all $starve_p 1 $starve_p_drain_y
    foreach i [stripes_of $starve_p 0] {
        set x [lindex [dict get $starve_p stripes] $i]
        rect metal1 [expr {$x - 0.115}] [dict get $starve_p bottom] [expr {$x + 0.115}] $vdd_y
    }
    hwire metal2 [lindex [dict get $starve_p stripes] 1] [lindex [dict get $starve_p stripes] end-1] $starve_p_drain_y 0.3

    foreach side {-1 1} {
        set half [expr {$side * ($column_flip($k) ? -1 : 1) < 0 ? 1 : 2}]
        set main_x [expr {$cx0 + $side * 9.75}]
        set latch_x [expr {$cx0 + $side * 4.5}]
        set out_x [expr {$cx0 + $side * 7.5}]
        set in_x [expr {$cx0 + $side * 12.0}]
        set other_out_x [expr {$cx0 - $side * 7.5}]

        set mirror [expr {$side > 0}]
        set mn [mos xmn${half}_$k nfet 4.5 0.15 2 $main_x $n_top 0 $mirror]
        set ln [mos xln${half}_$k nfet 5.25 0.15 1 $latch_x $n_top 0 $mirror]
        set mp [mos xmp${half}_$k pfet 6 0.15 3 $main_x $p_bottom 1 $mirror]
        set lp [mos xlp${half}_$k pfet 5.25 0.15 2 $latch_x $p_bottom 1 $mirror]

        foreach device [list $mn $ln] {
            tie_all $device 0 $rail_n_y
            tie_all $device 1 $out_n_y
        }
        foreach device [list $mp $lp] {
            tie_all $device 0 $rail_p_y
            tie_all $device 1 $out_p_y
        }
        foreach row [list [list $mn $ln $out_n_y] [list $mp $lp $out_p_y]] {
            lassign $row first second y
            set xs [concat [dict get $first stripes] [dict get $second stripes]]
            hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
            via2 $out_x $y
        }

        # gates
        foreach {device_n device_p x} [list $mn $mp $main_x $ln $lp $latch_x] {
            rect metal1 [expr {$x - 0.15}] [lindex [dict get $device_n pad] 0] [expr {$x + 0.15}] [lindex [dict get $device_p pad] 1]
        }
        hwire metal1 $in_x $main_x $in_y 0.3
        via1 $in_x $in_y
        via2 $in_x $in_y

        # the two latch links cross, so they sit at two heights, and the heights swap from
        # column to column so that no node keeps the upper one.
        set low [expr {($k + $half) % 2 == 0}]
        set y [expr {$low ? $link_low : $link_high}]
        hwire metal2 $latch_x $other_out_x $y 0.3
        via1 $latch_x $y
        via2 $other_out_x $y
    }

    # rails to the starving devices
    hwire metal2 [expr {$cx0 - 10.8}] [expr {$cx0 + 10.8}] $rail_n_y 0.3
    hwire metal2 [expr {$cx0 - 10.8}] [expr {$cx0 + 10.8}] $rail_p_y 0.3
    vwire metal2 $cx0 4.9 $rail_n_y 0.4
    vwire metal2 $cx0 $rail_p_y $starve_p_drain_y 0.4
    if {$k == 0} {
        net_label xstage0_railn metal2 [expr {$cx0 - 0.2}] 6.0 [expr {$cx0 + 0.2}] 6.4
        net_label xstage0_railp metal2 [expr {$cx0 - 0.2}] 26.0 [expr {$cx0 + 0.2}] 26.4
    }
}

save_views
quit -noprompt
