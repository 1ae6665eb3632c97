if {[catch {

cellname rename (UNNAMED) latch
edit
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# DEVICES
# A kit MOSFET placed by the lower left corner of its diffusion, with its gate contacts on the
# top or bottom side. Contacts without metal (gate_metal 0) leave a bare li pad, so that strip
# metal can run past them. Each strip k lies at left + 0.145 + k (l + 0.29).
proc place {name model w l nf left bottom side {gate_metal 1}} {
    set top_contact [expr {$side eq "top"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 \
        topc $top_contact botc [expr {!$top_contact}] viagate [expr {$gate_metal ? 100 : 0}]
    select cell $name
    lassign [box values] llx lly urx ury
    set pmos [string match pfet* $model]
    set pitch [expr {$l + 0.29}]
    set expected [expr {$nf * $pitch + 0.29 + ($pmos ? 0.36 : 0.0)}]
    if {abs(($urx - $llx) / 200.0 - $expected) > 0.006} {
        error "$name drawn [expr {($urx - $llx) / 200.0}] um wide, expected $expected"
    }
    # Beyond the diffusion on its side without contacts the cell reaches 0.13 um of poly for
    # an nfet and 0.31 um of n-well for a pfet; across it, 0.18 um of n-well for a pfet.
    set reach [expr {$pmos ? 0.31 : 0.13}]
    set height [expr {($ury - $lly) / 200.0}]
    set below [expr {$top_contact ? $reach : $height - $reach - $w}]
    move to [grid [expr {$left - ($pmos ? 0.18 : 0.0)}]] [grid [expr {$bottom - $below}]]
    select clear
    set ::dev($name) [dict create left $left bottom $bottom top [expr {$bottom + $w}] pitch $pitch side $side pmos $pmos]
}

proc get {name key} { return [dict get $::dev($name) $key] }
proc strip {name k} { return [expr {[get $name left] + 0.145 + $k * [get $name pitch]}] }
proc gate {name k} { return [expr {[get $name left] + 0.145 + ($k + 0.5) * [get $name pitch]}] }

# y range of a device's metal1 gate pad
proc pad {name} {
    lassign [expr {[get $name pmos] ? {0.205 0.435} : {0.16 0.39}}] near far
    if {[get $name side] eq "top"} {
        return [list [expr {[get $name top] + $near}] [expr {[get $name top] + $far}]]
    }
    return [list [expr {[get $name bottom] - $far}] [expr {[get $name bottom] - $near}]]
}

# A single-finger device's strip widened away from its gate over the diffusion, and carried
# past the gate contacts 0.2 um further out, to y
proc jog {name k y} {
    set x [strip $name $k]
    set out [expr {$k == 0 ? -1 : 1}]
    set bottom [get $name bottom]
    set top [get $name top]
    rect m1 [expr {$x - $out * 0.115}] $bottom [expr {$x + $out * 0.315}] $top
    set edge [expr {$y > $top ? $top : $bottom}]
    rect m1 [expr {$x + $out * 0.085}] $edge [expr {$x + $out * 0.315}] $y
}

# a strip's metal1 carried straight on, away from the gate contacts, to y
proc to_rail {name k y} {
    set edge [expr {$y > [get $name top] ? [get $name top] : [get $name bottom]}]
    vline m1 [strip $name $k] $edge $y 0.23
}

# FLOORPLAN
# Rows from the vss rail up: tail switch, input tracks, input pair, drain tracks, lower
# regeneration pair, output tracks, upper regeneration pair with the precharge devices, vdda
# rail. The core is drawn about x = 0, with out_p, drain_p and inp on the fingers of one
# device and out_n, drain_n and inn on the mirrored fingers of the other. The output buffers
# and the SR latch sit right of the core in two bands.
set vss_y 0.0
set vdda_y 13.25
set cell_left -6.5
set cell_right 12.3
set cell_top 13.7

set tail_y 1.2          ;# tail strap over the tail switch
set inn_y 3.4
set inp_y 3.85
set mi_bottom 4.5
set strap_y 5.5         ;# tail strap over the input pair
set dn_y 6.9
set dp_y 7.4
set mn_bottom 7.8
set on_y 10.45
set op_y 10.9
set mp_bottom 11.6
set lclk_y 12.34

# TAIL SWITCH
place MC nfet_01v8 2 0.15 1 -0.365 0.55 top
to_rail MC 1 $vss_y
via via1_tall [strip MC 0] $tail_y
set mc_gate [gate MC 0]
via via1_tall $mc_gate 2.9
via via2 $mc_gate 2.9

# INPUT PAIR
# Fingers D A A B B A A B B D, A = MI1 and B = MI2, 2 um each, on one diffusion. The end
# fingers are dummies with gate, source and drain on the tail.
place MI nfet_01v8 2 0.5 10 -4.095 $mi_bottom bottom
set mi_nets {tail tail drain_p tail drain_n tail drain_p tail drain_n tail tail}
set mi_gates {tail inp inp inn inn inp inp inn inn tail}

set stub_bottom [expr {$inn_y - 0.16}]
set mi_pad_top [lindex [pad MI] 1]
foreach k {1 2 3 4 5 6 7 8} {
    set x [gate MI $k]
    vline m1 $x $stub_bottom $mi_pad_top 0.26
    via via1 $x [set [lindex $mi_gates $k]_y]
}
foreach {k side} {0 -1 9 1} {
    set outer [strip MI [expr {$k == 0 ? 0 : 10}]]
    set x [gate MI $k]
    rect m1 [expr {$outer + $side * 0.115}] [lindex [pad MI] 0] $x $mi_bottom
}
foreach k {0 1 3 5 7 9 10} {
    via via1_tall [strip MI $k] $strap_y
}
hline m2 $strap_y [expr {[strip MI 0] - 0.13}] [expr {[strip MI 10] + 0.13}] 0.26

# tail straps joined at the third and seventh strips, clear of lclk on the axis
hline m2 $tail_y -1.71 1.71 0.26
foreach k {3 7} {
    set x [strip MI $k]
    via via2 $x $strap_y
    via via2 $x $tail_y
    vline m3 $x $tail_y $strap_y 0.3
}

# inputs enter on the left edge
set input_end [expr {[gate MI 8] + 0.16}]
hline m2 $inp_y $cell_left $input_end 0.26
hline m2 $inn_y $cell_left $input_end 0.26

# LOWER REGENERATION PAIR
# One finger of 2 um an island, A B A B (MN1, MN2), each source over an input-pair drain,
# and a dummy island on vss at each end. Gate contacts are bare li so that the drains run
# up in metal1 past them.
set mn_top [expr {$mn_bottom + 2}]
set mn_islands {
    MN1a -3.105 out_p drain_p
    MN2a -1.525 out_n drain_n
    MN1b  0.645 drain_p out_p
    MN2b  2.225 drain_n out_n
}
foreach {name left net0 net1} $mn_islands {
    place $name nfet_01v8 2 0.3 1 $left $mn_bottom top 0
    set strip_net($name,0) $net0
    set strip_net($name,1) $net1
}

# sources down onto the input-pair drains, both joined on the drain tracks
foreach {name k} {MN1a 1 MN2a 1 MN1b 0 MN2b 0} {
    set x [strip $name $k]
    vline m1 $x [expr {$mi_bottom + 2}] $mn_bottom 0.23
    via via1 $x [expr {$strip_net($name,$k) eq "drain_p" ? $dp_y : $dn_y}]
}
set precharge_x 5.72   ;# drain precharge devices at the row ends
hline m2 $dp_y -$precharge_x [expr {[strip MN1b 0] + 0.16}] 0.26
hline m2 $dn_y [expr {[strip MN2a 1] - 0.16}] $precharge_x 0.26

# dummies: strips, gate and a metal1 drop to the vss rail
set vss_drop 4.6
foreach {name left side} {MNdummyl -4.255 -1 MNdummyr 3.375 1} {
    place $name nfet_01v8 2 0.3 1 $left $mn_bottom top 0
    set outer [strip $name [expr {$side < 0 ? 0 : 1}]]
    set x [gate $name 0]
    lassign [list [expr {$mn_top + 0.19}] [expr {$mn_top + 0.36}]] pad_bottom pad_top
    rect li [expr {$outer - 0.085}] [expr {$mn_top - 0.02}] [expr {$outer + 0.085}] $pad_top
    rect li $outer $pad_bottom [expr {$x - $side * 0.165}] $pad_top
    rect m1 [expr {$side * $vss_drop}] 8.1 [strip $name [expr {$side < 0 ? 1 : 0}]] 8.4
    vline m1 [expr {$side * $vss_drop}] $vss_y 8.4 0.3
}

# UPPER REGENERATION PAIR
# One finger of 1 um an island above each lower finger, drains over drains, gates over gates
set mp_top [expr {$mp_bottom + 1}]
set mp_islands {
    MP1a -3.105 out_p vdda
    MP2a -1.525 out_n vdda
    MP1b  0.645 vdda out_p
    MP2b  2.225 vdda out_n
}
foreach {name left net0 net1} $mp_islands {
    place $name pfet_01v8 1 0.3 1 $left $mp_bottom bottom 0
    set strip_net($name,0) $net0
    set strip_net($name,1) $net1
}
foreach name {MPdummyl MPdummyr} left {-4.255 3.375} side {-1 1} {
    place $name pfet_01v8 1 0.3 1 $left $mp_bottom bottom 0
    set outer [strip $name [expr {$side < 0 ? 0 : 1}]]
    set x [gate $name 0]
    lassign [list [expr {$mp_bottom - 0.405}] [expr {$mp_bottom - 0.235}]] pad_bottom pad_top
    rect li [expr {$outer - 0.085}] $pad_bottom [expr {$outer + 0.085}] [expr {$mp_bottom + 0.02}]
    rect li $outer $pad_bottom [expr {$x - $side * 0.165}] $pad_top
    to_rail $name 0 $vdda_y
    to_rail $name 1 $vdda_y
}

# OUTPUT TRACKS
# Each column's drains are one metal1 line from the lower to the upper finger, and its gates
# one li line. A gate reaches its track through a landing over the column's source strips.
foreach upper {MP1a MP2a MP1b MP2b} lower {MN1a MN2a MN1b MN2b} {
    foreach k {0 1} {
        set net $strip_net($upper,$k)
        set x [strip $upper $k]
        if {$net eq "vdda"} {
            to_rail $upper $k $vdda_y
            set landing $x
        } else {
            vline m1 $x $mn_top $mp_bottom 0.23
            via via1 $x [expr {$net eq "out_p" ? $op_y : $on_y}]
            set drain_net $net
        }
    }
    set x [gate $upper 0]
    set gate_net [expr {$drain_net eq "out_p" ? "out_n" : "out_p"}]
    set y [expr {$gate_net eq "out_p" ? $op_y : $on_y}]
    vline li $x [expr {$mn_top + 0.19}] [expr {$mp_bottom - 0.235}] 0.17
    hline li $y [expr {min($x, $landing) - 0.085}] [expr {max($x, $landing) + 0.085}] 0.17
    via mcon $landing $y
    via via1 $landing $y
}

# PRECHARGE
# Single fingers beyond the dummies in the upper row: drain towards the core, source outside
# with its metal carried out past the gate contact to the rail. Each drain drops in metal1 to
# its track, past the other track of the pair.
set mr_bottom $mp_bottom
set precharge {
    MR1 -5.255 -1 out_p
    MR3 -6.305 -1 drain_p
    MR2  4.525  1 out_n
    MR4  5.575  1 drain_n
}
foreach {name left side net} $precharge {
    place $name pfet_01v8 0.42 0.15 1 $left $mr_bottom top
    set drain [expr {$side < 0 ? 1 : 0}]
    set source [expr {1 - $drain}]
    set x [strip $name $drain]
    switch $net {
        out_p   {set via_y $op_y; set low [expr {$on_y - 0.16}]}
        out_n   {set via_y $on_y; set low [expr {$on_y - 0.16}]}
        drain_p {set via_y $dp_y; set low [expr {$dn_y - 0.16}]}
        drain_n {set via_y $dn_y; set low [expr {$dn_y - 0.16}]}
    }
    vline m1 $x $low $mr_bottom 0.23
    via via1 $x $via_y
    jog $name $source [expr {$vdda_y - 0.2}]
    via via1_tall [gate $name 0] $lclk_y
}

# the output tracks run from the precharge drains to the buffer inputs
set buffer_in 9.7
hline m2 $op_y [expr {-4.67 - 0.16}] [expr {$buffer_in + 0.16}] 0.26
hline m2 $on_y [expr {-4.67 - 0.16}] [expr {$buffer_in + 0.16}] 0.26

# LCLK
# Along the top of the upper row to every precharge gate, and down the axis in metal3 to the
# tail switch
hline m2 $lclk_y -6.07 6.07 0.26
via via2 0 $lclk_y

# The output tracks lie between two shields in metal2, each 0.95 um from its nearer track, so
# that out_p and out_n see the same wiring: vdda above, held by the four core source strips,
# and vss below, held by the dummies' drops to the vss rail. With lclk as the upper track's
# neighbour, out_p took 0.45 fF more from lclk than out_n, and the kick at the clock edge gave
# the extracted comparator -2.4 mV of offset at tt; with the upper shield alone, out_p took
# 0.73 fF more to vdda, for -1.2 mV.
set shield_y [expr {$op_y + 0.95}]
hline m2 $shield_y -6.07 6.07 0.26
foreach {name k} {MP1a 1 MP2a 1 MP1b 0 MP2b 0} {
    via via1_tall [strip $name $k] $shield_y
}
set low_shield_y [expr {$on_y - 0.95}]
hline m2 $low_shield_y -6.07 6.07 0.26
foreach side {-1 1} {
    vline m1 [expr {$side * $vss_drop}] 8.4 [expr {$low_shield_y + 0.16}] 0.3
    via via1_tall [expr {$side * $vss_drop}] $low_shield_y
}
vline m3 0 2.9 $cell_top 0.3

# LOGIC
# Two bands of single-finger columns, nfet under pfet with one gate line. Top band: the
# buffers of out_p (U) and out_n (V). Bottom band: the NAND SR latch.
proc column {xg pname pw pbottom nname nw ntop} {
    place $pname pfet_01v8 $pw 0.15 1 [expr {$xg - 0.365}] $pbottom bottom
    place $nname nfet_01v8 $nw 0.15 1 [expr {$xg - 0.365}] [expr {$ntop - $nw}] top
    vline m1 $xg [lindex [pad $nname] 0] [lindex [pad $pname] 1] 0.26
}

# top band: vss bar under the nfets, vdda rail over the pfets
set band_vss 9.0
set band_n_top 10.0
set band_p_bottom $mp_bottom
set logic_middle 10.7
foreach {chain xg input inner output} {
    U 7.2 out_p sense_p set_b
    V 9.7 out_n sense_n reset_b
} {
    set xg2 [expr {$xg + 1.25}]
    column $xg M${chain}1 0.42 $band_p_bottom M${chain}2 0.42 $band_n_top
    column $xg2 M${chain}3 0.42 $band_p_bottom M${chain}4 0.42 $band_n_top
    foreach name [list M${chain}1 M${chain}3] {
        to_rail $name 0 $vdda_y
        jog $name 1 $logic_middle
    }
    foreach name [list M${chain}2 M${chain}4] {
        to_rail $name 0 $band_vss
        jog $name 1 $logic_middle
    }
    via via1 $xg [expr {$input eq "out_p" ? $op_y : $on_y}]
    rect m1 [expr {$xg + 0.305}] [expr {$logic_middle - 0.115}] $xg2 [expr {$logic_middle + 0.115}]
    set out_x($chain) [expr {$xg2 + 0.42}]
    via via1 $out_x($chain) 9.75
}

# bottom band: vss rail under the nfets, vdda bar over the pfets
set bar_vdda 4.6
set low_n_top 1.39
set low_p_bottom 3.6
set cmp_y 2.05
set cmp_b_y 2.45
set set_y 2.9
set xa1 7.62
set xa2 [expr {$xa1 + 1.25}]
set xb2 [expr {$xa1 + 2.5}]
set xb1 [expr {$xa1 + 3.75}]
column $xa1 MA1 0.42 $low_p_bottom MA3 0.84 $low_n_top
column $xa2 MA2 0.42 $low_p_bottom MA4 0.84 $low_n_top
column $xb2 MB2 0.42 $low_p_bottom MB4 0.84 $low_n_top
column $xb1 MB1 0.42 $low_p_bottom MB3 0.84 $low_n_top

# cmp on the left of A1 and right of A2, cmp_b on the left of B2 and right of B1
jog MA1 0 [expr {$low_n_top - 0.3}]
jog MA3 0 [expr {$low_p_bottom + 0.3}]
jog MA2 1 [expr {$cmp_y - 0.16}]
jog MB2 0 [expr {$cmp_b_y - 0.16}]
jog MB1 1 [expr {$low_n_top - 0.3}]
jog MB3 1 [expr {$low_p_bottom + 0.3}]
to_rail MA1 1 $bar_vdda
to_rail MA2 0 $bar_vdda
to_rail MB2 1 $bar_vdda
to_rail MB1 0 $bar_vdda
to_rail MA4 1 $vss_y
to_rail MB4 0 $vss_y

# series stacks joined over the gap between their diffusions
foreach {left right} {MA3 MA4 MB4 MB3} {
    set x1 [expr {[strip $left 1] - 0.115}]
    set x2 [expr {[strip $right 0] + 0.115}]
    rect m1 $x1 [get $left bottom] $x2 [get $left top]
}

foreach {net y points} [list \
    cmp $cmp_y [list [expr {$xa1 - 0.42}] [expr {$xa2 + 0.42}] $xb2] \
    cmp_b $cmp_b_y [list $xa2 [expr {$xb2 - 0.42}] [expr {$xb1 + 0.42}]]] {
    foreach x $points {
        via via1 $x $y
    }
    set end [expr {$net eq "cmp" ? $cell_right : [lindex $points end] + 0.16}]
    hline m2 $y [expr {[lindex $points 0] - 0.16}] $end 0.26
}

# set_b and reset_b down from the top band in metal2
set set_turn 7.0
vline m2 $out_x(U) $set_turn 9.75 0.26
hline m2 $set_turn [expr {$xa1 - 0.13}] [expr {$out_x(U) + 0.13}] 0.26
vline m2 $xa1 $set_y $set_turn 0.26
via via1 $xa1 $set_y
vline m2 $out_x(V) $set_y 9.75 0.26
via via1 $xb1 $set_y

# WELLS, TAPS AND SUPPLIES
set nwell_bottom 11.0
rect nwell $cell_left $nwell_bottom $cell_right $cell_top
rect nwell 6.6 3.1 $cell_right 5.0
tap_strip nsd nsc -6.3 12.1 $vdda_y
hline m1 $vdda_y $cell_left $cell_right 0.48
tap_strip psd psc -6.3 12.1 $vss_y
hline m1 $vss_y $cell_left $cell_right 0.48
tap_strip psd psc 6.4 12.1 $band_vss
hline m1 $band_vss 6.4 12.1 0.48
tap_strip nsd nsc 6.8 12.1 $bar_vdda
hline m1 $bar_vdda 6.8 12.1 0.48

# inner rails tied to the outer ones in metal2
set vss_tie 6.55
set vdda_tie 11.95
vline m2 $vss_tie $vss_y $band_vss 0.3
via via1_tall $vss_tie $vss_y
via via1_tall $vss_tie $band_vss
vline m2 $vdda_tie $bar_vdda $vdda_y 0.3
via via1_tall $vdda_tie $bar_vdda
via via1_tall $vdda_tie $vdda_y

draw_vias

# PORTS
port_label 1 inp m2 $cell_left [expr {$inp_y - 0.13}] [expr {$cell_left + 0.4}] [expr {$inp_y + 0.13}]
port_label 2 inn m2 $cell_left [expr {$inn_y - 0.13}] [expr {$cell_left + 0.4}] [expr {$inn_y + 0.13}]
port_label 3 lclk m3 -0.15 [expr {$cell_top - 0.4}] 0.15 $cell_top
port_label 4 cmp m2 [expr {$cell_right - 0.4}] [expr {$cmp_y - 0.13}] $cell_right [expr {$cmp_y + 0.13}]
port_label 5 vdda m1 -6.3 [expr {$vdda_y - 0.24}] -5.5 [expr {$vdda_y + 0.24}]
port_label 6 vss m1 -6.3 [expr {$vss_y - 0.24}] -5.5 [expr {$vss_y + 0.24}]

write_cell latch

} message]} {
    puts stderr "latch.tcl: $message"
    exit 1
}
quit -noprompt
