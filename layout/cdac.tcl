if {[catch {

cellname rename (UNNAMED) cdac
edit
snap internal

# DRAWING PRIMITIVES
source [file join [file dirname [info script]] primitives.tcl]

# A tap strip with its own metal1 rail over the contacts
proc tap_rail {diff contact x1 x2 y} {
    tap_strip $diff $contact $x1 $x2 $y
    rect m1 [expr {$x1 + 0.06}] [expr {$y - 0.165}] [expr {$x2 - 0.06}] [expr {$y + 0.165}]
}

# UNIT ARRAY
# Plan seen from above, top row first: d dummy, t termination, digits the bit of bottom plate.
# Every ring unit is a dummy, and the 8, 4, 2 and 1 groups share the array centre. The top-plate
# join runs in the gap above the bottom dummy row, so units in the lowest active row couple
# more to the top plate than the others. The groups are spread over those places, and over the
# right active column, to keep each group's bottom-to-top coupling within about 0.1 fF of its share.
set plan {
    {d d d d d d}
    {d 6 5 6 4 d}
    {d 5 6 3 6 d}
    {d 6 t 6 5 d}
    {d 4 6 5 6 d}
    {d d d d d d}
}

# The kit's unit is 5.86 by 4.4 um of metal3 with its bottom-plate contact on the right.
# 7.06 um across keeps each plate 1.34 um from the next unit's MIM (capm.11).
set pitch_x 7.06
set pitch_y 5.6
set rows [llength $plan]
set columns [llength [lindex $plan 0]]

proc unit_x {column} { return [expr {2.93 + $column * $::pitch_x}] }
proc unit_y {row} { return [expr {2.2 + $row * $::pitch_y}] }

array set count {6 0 5 0 4 0 3 0 t 0 d 0}
for {set row 0} {$row < $rows} {incr row} {
    set plan_row [lindex $plan [expr {$rows - 1 - $row}]]
    for {set column 0} {$column < $columns} {incr column} {
        set code [lindex $plan_row $column]
        incr count($code)
        switch $code {
            d {set name Cdummy$count(d)}
            t {set name Cterm}
            default {set name C${code}_$count($code)}
        }
        box values [grid [expr {[unit_x $column] - 2.93}]] [grid [expr {[unit_y $row] - 2.2}]] \
            [grid [expr {[unit_x $column] - 2.93}]] [grid [expr {[unit_y $row] - 2.2}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4 l 4 nx 1 ny 1
        set unit($column,$row) $code
    }
}
if {$count(d) != 20 || $count(6) + $count(5) + $count(4) + $count(3) + $count(t) != 16} {
    error "plan is not 16 active units in a ring of 20 dummies"
}

array set bottom_net {6 bottom6 5 bottom5 4 bottom4 3 bottom3 t bt}

# Bottom-plate tracks in metal2, under the contact side of each inner column's units and out of
# reach of the top plate: column, then net and offset from the unit centre.
set column_tracks {
    1 {bottom6 1.55 bottom5 2.0 bottom4 2.45}
    2 {bottom5 1.55 bottom6 2.0 bt 2.45}
    3 {bottom6 1.55 bottom3 2.0 bottom5 2.45}
    4 {bottom4 1.55 bottom6 2.0 bottom5 2.45}
}

# FRAME AND DUMMIES
# Dummy plates are shorted in metal4 and tied to the vss frame in metal3
set frame_left -1.8
set frame_right [expr {[unit_x [expr {$columns - 1}]] + 2.93 + 1.05}]
set frame_bottom -1.8
set frame_top [expr {[unit_y [expr {$rows - 1}]] + 2.0 + 1.4}]
rect m3 $frame_left $frame_bottom [expr {$frame_left + 0.6}] [expr {$frame_top + 0.6}]
rect m3 [expr {$frame_right - 0.6}] $frame_bottom $frame_right [expr {$frame_top + 0.6}]
rect m3 $frame_left $frame_bottom $frame_right [expr {$frame_bottom + 0.6}]
rect m3 $frame_left $frame_top $frame_right [expr {$frame_top + 0.6}]

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$unit($column,$row) ne "d"} continue
        set x [unit_x $column]
        set y [unit_y $row]
        rect m4 [expr {$x + 0.9}] [expr {$y - 1.5}] [expr {$x + 2.6}] [expr {$y + 1.5}]
        if {$row == 0} {
            rect m3 [expr {$x - 1.23}] [expr {$frame_bottom + 0.3}] [expr {$x - 0.23}] [expr {$y - 2.1}]
        } elseif {$row == $rows - 1} {
            rect m3 [expr {$x - 1.23}] [expr {$y + 2.1}] [expr {$x - 0.23}] [expr {$frame_top + 0.3}]
        } elseif {$column == 0} {
            rect m3 [expr {$frame_left + 0.3}] [expr {$y - 0.5}] [expr {$x - 2.83}] [expr {$y + 0.5}]
        } else {
            rect m3 [expr {$x + 2.83}] [expr {$y - 0.5}] [expr {$frame_right - 0.3}] [expr {$y + 0.5}]
        }
    }
}

# TOP PLATE
# Metal4 straps run down the inner columns and meet in the gap above the bottom dummy row. The
# join leaves between the two left dummies of that row, whose plates guard it, straight down
# to the reset switch under the frame.
set join_y [expr {[unit_y 1] - 2.8}]
set exit_x 6.65
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [unit_x $column]
    rect m4 [expr {$x - 2.3}] [expr {$join_y - 0.3}] [expr {$x + 0.8}] [expr {[unit_y [expr {$rows - 2}]] + 1.6}]
}
rect m4 [expr {$exit_x - 0.3}] [expr {$join_y - 0.3}] [expr {[unit_x [expr {$columns - 2}]] + 0.8}] [expr {$join_y + 0.3}]

# SWITCH SECTION FLOORPLAN
# Heights under the array, top down. The band holds the bottom-plate buses that cross the core.
set band_top $frame_bottom
set band_width 3.3
set band_y {bottom6 -2.3 bottom5 -2.95 bottom4 -3.6 bottom3 -4.25 bt -4.9}
foreach {net y} $band_y {
    if {$y + 0.165 > $band_top - 0.3 || $y - 0.165 < $band_top - $band_width} {
        error "band track $net at $y um is outside the band"
    }
}
set ntap_y -5.4
set nwell_top -4.95
set nwell_bottom -9.5
set p_edge -8.94        ;# pfet diffusion bottoms, gates below
set n_edge -12.325      ;# nfet diffusion tops, gates above
set ptap_y -15.8

# metal2 tracks over the pfet row and the nfet row
set track_y(bottom_p) -7.72
set track_y(vref) -8.2
set track_y(vin_p) -8.68
set track_y(bottom_n) -12.625
set track_y(vin_n) -13.105

# metal2 gate buses in the channel between the rows
set bus_y(smp_b) -9.75
set bus_y(cnv) -10.2
set bus_y(b) -10.65
set bus_y(cnv_b) -11.1
set bus_y(smp) -11.55

# DEVICES
# Each device is placed by the left edge of its diffusion and the edge that faces its gate
# contacts: p is a pfet with gates below its diffusion bottom, n an nfet with gates above its
# top, r an nfet with gates below its diffusion, placed by its top.
proc device {name model w l nf x side edge} {
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    switch $side {
        p {
            set bottom $edge
            set origin_x [expr {$x - 0.18}]
            set origin_y [expr {$bottom - 0.5}]
            set topc 0
            set pad_y [expr {$bottom - 0.32}]
        }
        n {
            set bottom [expr {$edge - $w}]
            set origin_x $x
            set origin_y [expr {$bottom - 0.13}]
            set topc 1
            set pad_y [expr {$edge + 0.275}]
        }
        r {
            set bottom [expr {$edge - $w}]
            set origin_x $x
            set origin_y [expr {$bottom - 0.44}]
            set topc 0
            set pad_y [expr {$bottom - 0.275}]
        }
    }
    box values [grid $origin_x] [grid $origin_y] [grid $origin_x] [grid $origin_y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}]
    select cell $name
    lassign [box values] llx lly urx ury
    set drawn [expr {($urx - $llx) / 200.0}]
    set expected [expr {$width + ($side eq "p" ? 0.36 : 0.0)}]
    if {abs($drawn - $expected) > 0.006} {
        error "$name drawn $drawn um wide, expected $expected"
    }
    select clear

    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + 0.145 + ($k + 0.5) * $pitch}]
    }
    set ::dev($name) [dict create x $x right [expr {$x + $width}] bottom $bottom top [expr {$bottom + $w}] \
        strips $strips gates $gates pad_y $pad_y pad_half [expr {$l > 0.5 ? 0.48 : ($l > 0.2 ? 0.155 : 0.145)}]]
}

proc get {name key} { return [dict get $::dev($name) $key] }
proc strip {name k} { return [lindex [get $name strips] $k] }
proc gate {name k} { return [lindex [get $name gates] $k] }

# strip k of a device to a metal2 track
proc to_track {name k y} {
    via via1 [strip $name $k] $y
    lappend ::track_x($y) [strip $name $k]
}

# m1 bar along a device's gate contacts, from x1 to x2 at least
proc gate_bar {name {x1 {}} {x2 {}}} {
    set y [get $name pad_y]
    set left [expr {[gate $name 0] - [get $name pad_half]}]
    set right [expr {[gate $name end] + [get $name pad_half]}]
    if {$x1 ne ""} {set left [expr {min($left, $x1)}]}
    if {$x2 ne ""} {set right [expr {max($right, $x2)}]}
    rect m1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}

# outer strip k of a device tabbed in metal1 across to a vertical at x, at height y
proc tab {name k x y} {
    set sx [strip $name $k]
    rect m1 [expr {min($sx, $x) - 0.13}] [expr {$y - 0.15}] [expr {max($sx, $x) + 0.13}] [expr {$y + 0.15}]
}

# strip k run in metal1 to a rail at y
proc to_rail {name k y} {
    vline m1 [strip $name $k] [get $name [expr {$y > [get $name top] ? "top" : "bottom"}]] $y 0.23
}

# two neighbouring strips bridged in metal1 over the rows of both diffusions
proc bridge {left right y1 y2} {
    rect m1 [expr {[strip {*}$left] - 0.115}] $y1 [expr {[strip {*}$right] + 0.115}] $y2
}

# li staple from one strip to another over (dy > 0) or under (dy < 0) the diffusion
proc staple {first second dy} {
    set x1 [strip {*}$first]
    set x2 [strip {*}$second]
    set name [lindex $first 0]
    if {$dy > 0} {
        set from [expr {[get $name top] - 0.05}]
        set y [expr {[get $name top] + $dy}]
    } else {
        set from [expr {[get $name bottom] + 0.05}]
        set y [expr {[get $name bottom] + $dy}]
    }
    vline li $x1 $from $y 0.17
    vline li $x2 $from $y 0.17
    hwire li $y $x1 $x2 0.2
}

# gate vertical from a device's pads to a channel bus, through to a partner's pads
proc gate_drop {x y1 y2 bus} {
    vline m1 $x $y1 $y2 0.26
    via via1 $x $::bus_y($bus)
    lappend ::bus_x($bus) $x
}

# BIT SLICES
# Left to right in each slice: the vss switch's driver (C, D), the gnd_on vertical, the sampling
# and vref switches, the ref_on vertical, the vref switch's driver (A, B). The pfets sit in the
# upper row, the nfets under them. Columns: bit, origin, sampling and vref pfet fingers and finger
# width, sampling nfets (one device per width), vss switch fingers and finger width, the x where
# the bottom plate drops from the band.
set slices {
    6  2.00  4 2.94  {2.96 2.96}  2 2.96   9.00
    5 13.71  2 2.94  {2.96}       1 2.96  17.80
    4 23.36  1 2.94  {1.48}       1 1.48  27.30
    3 32.18  1 1.47  {0.74}       1 0.74  36.08
}

# the cnv inverter's right edge
set slice_end 1.33
foreach {bit origin p_fingers p_width n_widths g_fingers g_width drop} $slices {
    if {$origin < $slice_end + 0.499} {error "slice $bit starts at $origin, over the last one"}
    set bottom bottom$bit

    # vss switch driver, nor of the bit and cnv_b
    device Mgnddrv${bit}pa pfet_01v8 1.68 0.15 1 $origin p $p_edge          ;# stacked, twice logic PMOS
    device Mgnddrv${bit}pb pfet_01v8 1.68 0.15 1 [expr {$origin + 1.13}] p $p_edge
    device Mgnddrv${bit}nb nfet_01v8 0.42 0.15 1 $origin n $n_edge          ;# logic minimum
    device Mgnddrv${bit}na nfet_01v8 0.42 0.15 1 [expr {$origin + 1.13}] n $n_edge
    set x_gnd [expr {$origin + 1.93}]

    # sampling and vref switches, bottom plate on the odd strips (single fingers face each other)
    set x [expr {$origin + 2.45}]
    device Msample${bit}p pfet_01v8_lvt $p_width 0.35 $p_fingers $x p $p_edge   ;# 1.47 um a unit, sampling gate
    device Mref$bit pfet_01v8_lvt $p_width 0.35 $p_fingers [expr {[get Msample${bit}p right] + 0.4}] p $p_edge   ;# 1.47 um a unit
    device Mgnd$bit nfet_01v8 $g_width 1 $g_fingers $x n $n_edge   ;# 0.74 um a unit, long to match the vref switch
    set x [expr {[get Mgnd$bit right] + 0.4}]
    set samplers {}
    foreach width $n_widths {
        set name Msample${bit}n[expr {[llength $samplers] ? "b" : ""}]
        device $name nfet_01v8_lvt $width 0.15 1 $x n $n_edge   ;# 0.74 um a unit, sampling gate
        lappend samplers $name
        set x [expr {[get $name right] + 0.4}]
    }
    set x_ref [expr {max([get Mref$bit right], [get [lindex $samplers end] right]) + 0.4}]

    # vref switch driver, nand of the bit and cnv
    device Mrefdrv${bit}pa pfet_01v8 0.84 0.15 1 [expr {$x_ref + 0.4}] p $p_edge   ;# logic minimum
    device Mrefdrv${bit}pb pfet_01v8 0.84 0.15 1 [expr {$x_ref + 1.53}] p $p_edge
    device Mrefdrv${bit}na nfet_01v8 0.84 0.15 1 [expr {$x_ref + 0.4}] n $n_edge   ;# stacked, twice minimum
    device Mrefdrv${bit}nb nfet_01v8 0.84 0.15 1 [expr {$x_ref + 1.53}] n $n_edge
    set slice_end [get Mrefdrv${bit}pb right]

    # switch terminals on the row tracks
    for {set k 0} {$k <= $p_fingers} {incr k} {
        set odd [expr {$p_fingers == 1 ? $k == 1 : $k % 2}]
        to_track Msample${bit}p $k $track_y([expr {$odd ? "bottom_p" : "vin_p"}])
        set odd [expr {$p_fingers == 1 ? $k == 0 : $k % 2}]
        to_track Mref$bit $k $track_y([expr {$odd ? "bottom_p" : "vref"}])
    }
    for {set k 0} {$k <= $g_fingers} {incr k} {
        if {$k % 2} {
            to_track Mgnd$bit $k $track_y(bottom_n)
        } else {
            to_rail Mgnd$bit $k $ptap_y
        }
    }
    foreach name $samplers {
        to_track $name 0 $track_y(vin_n)
        to_track $name 1 $track_y(bottom_n)
    }

    # bottom plate from the band to both rows
    hwire m2 $track_y(bottom_p) [expr {min([strip Msample${bit}p 1], $drop)}] \
        [expr {max([strip Mref$bit [expr {$p_fingers == 1 ? 0 : $p_fingers - 1}]], $drop)}] 0.26
    hwire m2 $track_y(bottom_n) [expr {min([strip Mgnd$bit 1], $drop)}] \
        [expr {max([strip [lindex $samplers end] 1], $drop)}] 0.26
    vline m2 $drop [dict get $band_y $bottom] $track_y(bottom_p) 0.26
    via via2 $drop [dict get $band_y $bottom]
    via via2 $drop $track_y(bottom_p)
    vline m3 $drop $track_y(bottom_p) $track_y(bottom_n) 0.3
    via via2 $drop $track_y(bottom_n)
    lappend band_x($bottom) $drop

    # gates of the switches
    gate_bar Msample${bit}p
    gate_drop [gate Msample${bit}p 0] [get Msample${bit}p pad_y] $bus_y(smp_b) smp_b
    foreach name $samplers {
        gate_drop [gate $name 0] [get $name pad_y] $bus_y(smp) smp
    }
    gate_bar Mref$bit {} [expr {$x_ref + 0.13}]
    gate_bar Mgnd$bit [expr {$x_gnd - 0.13}] {}

    # driver gates, each pfet over the nfet that shares its input
    foreach {upper lower bus} [list Mgnddrv${bit}pa Mgnddrv${bit}nb cnv_b Mgnddrv${bit}pb Mgnddrv${bit}na b \
            Mrefdrv${bit}pa Mrefdrv${bit}na b Mrefdrv${bit}pb Mrefdrv${bit}nb cnv] {
        gate_drop [gate $upper 0] [get $upper pad_y] [get $lower pad_y] $bus
        if {$bus eq "b"} {lappend bit_x($bit) [gate $upper 0]}
    }

    # gnd_on: nor output to the vss switch gate, down the vertical at x_gnd
    set tab_p [expr {$p_edge + 0.44}]
    set tab_n [expr {$n_edge - 0.21}]
    bridge [list Mgnddrv${bit}pa 1] [list Mgnddrv${bit}pb 0] $p_edge [expr {$p_edge + 1.68}]
    to_rail Mgnddrv${bit}pa 0 $ntap_y
    tab Mgnddrv${bit}pb 1 $x_gnd $tab_p
    vline m1 $x_gnd $tab_p $tab_n 0.26
    tab Mgnddrv${bit}na 1 $x_gnd $tab_n
    staple [list Mgnddrv${bit}nb 0] [list Mgnddrv${bit}na 1] -0.3
    bridge [list Mgnddrv${bit}nb 1] [list Mgnddrv${bit}na 0] [expr {$n_edge - 0.42}] $n_edge
    vline m1 [expr {$origin + 0.93}] [expr {$n_edge - 0.2}] $ptap_y 0.3

    # ref_on: nand output to the vref switch gate, down the vertical at x_ref
    staple [list Mrefdrv${bit}pa 0] [list Mrefdrv${bit}pb 1] 0.3
    bridge [list Mrefdrv${bit}pa 1] [list Mrefdrv${bit}pb 0] $p_edge [expr {$p_edge + 0.84}]
    vline m1 [expr {$x_ref + 1.33}] [expr {$p_edge + 0.4}] $ntap_y 0.3
    tab Mrefdrv${bit}pa 0 $x_ref $tab_p
    vline m1 $x_ref $tab_p [expr {$n_edge - 0.3}] 0.26
    tab Mrefdrv${bit}na 0 $x_ref [expr {$n_edge - 0.3}]
    bridge [list Mrefdrv${bit}na 1] [list Mrefdrv${bit}nb 0] [expr {$n_edge - 0.84}] $n_edge
    to_rail Mrefdrv${bit}nb 1 $ptap_y
}

# termination unit's sampling gate
set origin 40.5
if {$origin < $slice_end + 0.499} {error "termination slice starts at $origin, over the last one"}
device Msampletp pfet_01v8_lvt 1.47 0.35 1 $origin p $p_edge   ;# one unit's sampling gate
device Msampletn nfet_01v8_lvt 0.74 0.15 1 $origin n $n_edge
to_track Msampletp 0 $track_y(vin_p)
to_track Msampletn 0 $track_y(vin_n)
set drop 41.2
via via1 [strip Msampletp 1] $track_y(bottom_p)
via via1 [strip Msampletn 1] $track_y(bottom_n)
hwire m2 $track_y(bottom_p) [strip Msampletp 1] $drop 0.26
hwire m2 $track_y(bottom_n) [strip Msampletn 1] $drop 0.26
vline m2 $drop [dict get $band_y bt] $track_y(bottom_p) 0.26
via via2 $drop [dict get $band_y bt]
via via2 $drop $track_y(bottom_p)
vline m3 $drop $track_y(bottom_p) $track_y(bottom_n) 0.3
via via2 $drop $track_y(bottom_n)
lappend band_x(bt) $drop
gate_drop [gate Msampletp 0] [get Msampletp pad_y] $bus_y(smp_b) smp_b
gate_drop [gate Msampletn 0] [get Msampletn pad_y] $bus_y(smp) smp

# CNV AND RESET INVERTERS
# Left of the slices. rst_b leaves on the left, cnv_b on the right into its bus.
device Mrstinvp pfet_01v8 0.84 0.15 1 -1.0 p $p_edge    ;# logic minimum
device Mrstinvn nfet_01v8 0.42 0.15 1 -1.0 n $n_edge    ;# logic minimum
device Mcnvp pfet_01v8 0.84 0.15 1 0.6 p $p_edge        ;# logic minimum
device Mcnvn nfet_01v8 0.42 0.15 1 0.6 n $n_edge        ;# logic minimum
vline m1 [gate Mrstinvp 0] [get Mrstinvp pad_y] [get Mrstinvn pad_y] 0.26
vline m1 [gate Mcnvp 0] [get Mcnvp pad_y] [get Mcnvn pad_y] 0.26
via via1 [gate Mcnvp 0] $bus_y(cnv)
lappend bus_x(cnv) [gate Mcnvp 0]
to_rail Mrstinvp 1 $ntap_y
to_rail Mrstinvn 1 $ptap_y
to_rail Mcnvp 0 $ntap_y
to_rail Mcnvn 0 $ptap_y
set rst_b_x -1.35
set cnv_b_x 1.6
foreach {name k x y} [list Mrstinvp 0 $rst_b_x [expr {$p_edge + 0.44}] Mrstinvn 0 $rst_b_x [expr {$n_edge - 0.21}] \
        Mcnvp 1 $cnv_b_x [expr {$p_edge + 0.44}] Mcnvn 1 $cnv_b_x [expr {$n_edge - 0.21}]] {
    tab $name $k $x $y
}
vline m1 $rst_b_x [expr {$p_edge + 0.44}] [expr {$n_edge - 0.21}] 0.26
vline m1 $cnv_b_x [expr {$p_edge + 0.44}] [expr {$n_edge - 0.21}] 0.26
via via1 $cnv_b_x $bus_y(cnv_b)
lappend bus_x(cnv_b) $cnv_b_x

# RESET SWITCH
# Under the top-plate exit. The dummy has top on both strips and takes back the reset's channel
# charge and the rst_top wiring's coupling when rst_top falls. Its width is set on the extraction.
set reset_top -2.1
set dummy_width 0.7
device Mrstdummy nfet_01v8 $dummy_width 0.15 1 5.7 r $reset_top   ;# cancels the pedestal of the extracted core
device Mreset nfet_01v8 1.5 0.15 1 6.72 r $reset_top     ;# 3.4 kOhm at vcm at ss
bridge {Mrstdummy 1} {Mreset 0} [expr {$reset_top - min(1.5, $dummy_width)}] $reset_top
rect m1 [expr {[strip Mrstdummy 0] - 0.115}] [expr {$reset_top - 0.3}] [expr {[strip Mrstdummy 1] + 0.115}] [expr {$reset_top + 0.25}]
set stack_x [expr {([strip Mrstdummy 1] + [strip Mreset 0]) / 2.0}]
set stack_y [expr {$reset_top - 0.4}]
via via1 $stack_x $stack_y
via via2 $stack_x $stack_y
via via3 $stack_x $stack_y
rect m3 [expr {$stack_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$stack_y + 0.3}]
rect m4 [expr {$exit_x - 0.3}] [expr {$stack_y - 0.2}] [expr {$exit_x + 0.3}] $join_y

# vss guards beside the exit, hung from the two dummies' plates
rect m4 [expr {[unit_x 0] + 2.43}] [expr {$stack_y - 0.5}] [expr {[unit_x 0] + 2.91}] [expr {[unit_y 0] - 2.0}]
rect m4 [expr {[unit_x 1] - 2.535}] [expr {$stack_y - 0.5}] [expr {[unit_x 1] - 2.235}] [expr {[unit_y 0] - 1.7}]

# vcm on the reset's far strip
set vcm_x [strip Mreset 1]
vline m1 $vcm_x [expr {$reset_top - 1.5}] [expr {$reset_top + 0.3}] 0.23

# rst_b up the left edge to the dummy's gate, rst_top under it to the reset's gate
# Each gate's via sits 0.25 um below its contact, clear of the strips' ends
set rst_b_y [expr {[get Mrstdummy pad_y] - 0.25}]
set rst_top_y -5.15
via via1 $rst_b_x -10.5
vline m2 $rst_b_x -10.5 $rst_b_y 0.26
hwire m2 $rst_b_y $rst_b_x [gate Mrstdummy 0] 0.26
vline m1 [gate Mrstdummy 0] [get Mrstdummy pad_y] $rst_b_y 0.26
via via1 [gate Mrstdummy 0] $rst_b_y
set rst_top_x [gate Mrstinvp 0]
via via1 $rst_top_x -9.7
vline m2 $rst_top_x -9.7 $rst_top_y 0.26
hwire m2 $rst_top_y $rst_top_x [gate Mreset 0] 0.26
set rst_top_via [expr {[get Mreset pad_y] - 0.25}]
vline m2 [gate Mreset 0] $rst_top_y $rst_top_via 0.26
vline m1 [gate Mreset 0] [get Mreset pad_y] $rst_top_via 0.26
via via1 [gate Mreset 0] $rst_top_via

# BOTTOM-PLATE BAND
# One metal3 track a net, under the frame. Column tracks come down in metal2 to their net's
# track; each slice's drop leaves it in metal2 for its pfet row.
for {set column 1} {$column <= 4} {incr column} {
    set x0 [unit_x $column]
    foreach {net offset} [dict get $column_tracks $column] {
        set x [expr {$x0 + $offset}]
        set top_row 0
        for {set row 1} {$row < $rows - 1} {incr row} {
            if {$bottom_net($unit($column,$row)) eq $net} {
                via via2 $x [unit_y $row]
                set top_row $row
            }
        }
        if {!$top_row} {error "column $column has no unit on $net"}
        vline m2 $x [unit_y $top_row] [dict get $band_y $net] 0.2
        via via2 $x [dict get $band_y $net]
        lappend band_x($net) $x
    }
}
foreach {net y} $band_y {
    set xs [lsort -real $band_x($net)]
    hwire m3 $y [lindex $xs 0] [lindex $xs end] 0.3
    set band_box($net) [list [expr {[lindex $xs end] - 0.6}] [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]]
}

# ROW TRACKS AND BUSES
foreach {net y} [list vin_p $track_y(vin_p) vref $track_y(vref) vin_n $track_y(vin_n)] {
    set xs [lsort -real $track_x($y)]
    hwire m2 $y [lindex $xs 0] [lindex $xs end] 0.26
    set track_box($net) [list [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $xs 0] + 0.5}] [expr {$y + 0.13}]]
}
# vin rows joined in metal3 beside the first sampling nfet
set vin_link [expr {[strip Msample6n 0] + 0.3}]
via via2 $vin_link $track_y(vin_p)
via via2 $vin_link $track_y(vin_n)
vline m3 $vin_link $track_y(vin_p) $track_y(vin_n) 0.3

foreach net {smp_b cnv cnv_b smp} {
    set xs [lsort -real $bus_x($net)]
    hwire m2 $bus_y($net) [lindex $xs 0] [lindex $xs end] 0.26
    set bus_box($net) [list [expr {[lindex $xs 0] - 0.13}] [expr {$bus_y($net) - 0.13}] [expr {[lindex $xs 0] + 0.5}] [expr {$bus_y($net) + 0.13}]]
}
foreach bit {6 5 4 3} {
    set xs [lsort -real $bit_x($bit)]
    hwire m2 $bus_y(b) [lindex $xs 0] [lindex $xs end] 0.26
    set bus_box(b$bit) [list [expr {[lindex $xs 0] - 0.13}] [expr {$bus_y(b) - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$bus_y(b) + 0.13}]]
}

# WELL, TAPS AND SUPPLIES
set row_left -1.4
set row_right [expr {[get Msampletp right] + 0.1}]
rect nwell [expr {$row_left - 0.2}] $nwell_bottom [expr {$row_right + 0.3}] $nwell_top
tap_rail nsd nsc $row_left $row_right $ntap_y
tap_rail psd psc [expr {$row_left - 0.3}] $row_right $ptap_y

# substrate tap beside the reset switch, tied up to the frame
set reset_tap_x 4.5
set reset_tap_y -2.4
tap_rail psd psc [expr {$reset_tap_x - 0.7}] [expr {$reset_tap_x + 0.7}] $reset_tap_y
via via1 $reset_tap_x $reset_tap_y
via via2 $reset_tap_x $reset_tap_y
vline m3 $reset_tap_x $reset_tap_y [expr {$frame_bottom + 0.3}] 0.4

# frame to the substrate tap rail down the left edge in metal3
set frame_link -1.5
vline m3 $frame_link $frame_bottom $ptap_y 0.4
via via2 $frame_link $ptap_y
via via1 $frame_link $ptap_y

draw_vias

# PORTS
set ports [list \
    top m4 [list [expr {$exit_x - 0.3}] -1.0 [expr {$exit_x + 0.3}] -0.4] \
    vin m2 $track_box(vin_p) \
    vref m2 $track_box(vref) \
    vcm m1 [list [expr {$vcm_x - 0.115}] [expr {$reset_top + 0.0}] [expr {$vcm_x + 0.115}] [expr {$reset_top + 0.3}]] \
    bt m3 $band_box(bt) \
    b6 m2 $bus_box(b6) \
    b5 m2 $bus_box(b5) \
    b4 m2 $bus_box(b4) \
    b3 m2 $bus_box(b3) \
    rst_top m2 [list [expr {$rst_top_x - 0.13}] [expr {$rst_top_y - 0.13}] [expr {$rst_top_x + 0.5}] [expr {$rst_top_y + 0.13}]] \
    smp m2 $bus_box(smp) \
    smp_b m2 $bus_box(smp_b) \
    cnv m2 $bus_box(cnv) \
    vdda m1 [list $row_left [expr {$ntap_y - 0.165}] [expr {$row_left + 1.0}] [expr {$ntap_y + 0.165}]] \
    vss m1 [list $row_left [expr {$ptap_y - 0.165}] [expr {$row_left + 1.0}] [expr {$ptap_y + 0.165}]]]
set index 0
foreach {net layer area} $ports {
    port_label [incr index] $net $layer {*}$area
}

# OUTPUT
write_cell cdac

} message]} {
    puts stderr "cdac layout: $message"
    exit 1
}
quit -noprompt
