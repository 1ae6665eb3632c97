cellname rename (UNNAMED) cdac
edit
snap internal

# um to Magic's internal 5 nm grid
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Vias are painted after all wires, because painting a metal over a contact can erase it
set vias {}

proc via {layer x y} {
    lappend ::vias [list $layer $x $y]
}

proc draw_vias {} {
    foreach item $::vias {
        lassign $item layer x y
        switch $layer {
            via1 {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            via2 {
                rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
                rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            via3 {
                rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
                rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# UNIT ARRAY
# Plan seen from above, top row first: d dummy, t termination, digits the bit of bottom plate.
# Every ring unit is a dummy, and the 8, 4, 2 and 1 groups share the array centre. Units in
# the top and bottom active rows and in the right active column couple differently to the
# top-plate straps, so the groups are spread over those places to keep the bottom-to-top
# coupling of each group within 0.1 fF of its share.
set plan {
    {d d d d d d}
    {d 4 6 5 6 d}
    {d 6 t 6 5 d}
    {d 5 6 3 6 d}
    {d 6 5 6 4 d}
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

array set bottom_net {6 bottom6 5 bottom5 4 bottom4 3 bottom3 t bt}
array set count {6 0 5 0 4 0 3 0 t 0 d 0}

# Each inner column gets up to three bottom-plate tracks in metal2 under the contact side
# of its units, out of reach of the top plate.
set track_offsets {1.55 2.0 2.45}
set tracks {}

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
        set x [unit_x $column]
        set y [unit_y $row]
        box values [grid [expr {$x - 2.93}]] [grid [expr {$y - 2.2}]] [grid [expr {$x - 2.93}]] [grid [expr {$y - 2.2}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4 l 4 nx 1 ny 1
        set unit($column,$row) $code
    }
}

# bottom-plate tracks, top unit of each net down to the switches
for {set column 1} {$column < $columns - 1} {incr column} {
    set slot 0
    for {set row [expr {$rows - 2}]} {$row >= 1} {incr row -1} {
        set net $bottom_net($unit($column,$row))
        if {![info exists track($column,$net)]} {
            if {$slot >= [llength $track_offsets]} {
                error "column $column needs more than three bottom-plate tracks"
            }
            set track($column,$net) [expr {[unit_x $column] + [lindex $track_offsets $slot]}]
            lappend tracks [list $net $track($column,$net) [unit_y $row]]
            incr slot
        }
        via via2 $track($column,$net) [unit_y $row]
    }
}

# dummies, plates shorted in metal4 and tied to the vss frame in metal3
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
# Metal4 straps run down the inner columns and meet in the gap above the top active row,
# away from the bottom-plate contacts, then leave on the left.
set join_y [expr {[unit_y [expr {$rows - 2}]] + 2.8}]
set top_x -3.0
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [unit_x $column]
    rect m4 [expr {$x - 2.3}] [expr {[unit_y 1] - 1.6}] [expr {$x + 0.8}] [expr {$join_y + 0.3}]
}
rect m4 [expr {$top_x - 0.3}] [expr {$join_y - 0.3}] [expr {[unit_x [expr {$columns - 2}]] + 0.8}] [expr {$join_y + 0.3}]

# SWITCHES AND DRIVERS
# name model w l nf {drain gate source}. The pfets share one n-well on vdda and the nfets sit on vss.
# The reset switch has top on the strip next to its own gate. On the far strip it ran beside
# the cnv gate wire of its neighbour and coupled 0.65 fF to it.
foreach {name model w l nf nets} {
    Mreset nfet_01v8 1.5 0.15 1 {vcm rst_top top}
    Mrstdummy nfet_01v8 2.1 0.15 1 {top rst_b top}
    Mrstinvp pfet_01v8 0.84 0.15 1 {rst_b rst_top vdda}
    Mrstinvn nfet_01v8 0.42 0.15 1 {rst_b rst_top vss}
    Mcnvp pfet_01v8 0.84 0.15 1 {cnv_b cnv vdda}
    Mcnvn nfet_01v8 0.42 0.15 1 {cnv_b cnv vss}
    Msample6p pfet_01v8_lvt 2.94 0.35 4 {bottom6 smp_b vin}
    Msample5p pfet_01v8_lvt 2.94 0.35 2 {bottom5 smp_b vin}
    Msample4p pfet_01v8_lvt 2.94 0.35 1 {bottom4 smp_b vin}
    Msample3p pfet_01v8_lvt 1.47 0.35 1 {bottom3 smp_b vin}
    Msampletp pfet_01v8_lvt 1.47 0.35 1 {bt smp_b vin}
    Mref6 pfet_01v8_lvt 2.94 0.35 4 {bottom6 ref_on_b6 vref}
    Mref5 pfet_01v8_lvt 2.94 0.35 2 {bottom5 ref_on_b5 vref}
    Mref4 pfet_01v8_lvt 2.94 0.35 1 {bottom4 ref_on_b4 vref}
    Mref3 pfet_01v8_lvt 1.47 0.35 1 {bottom3 ref_on_b3 vref}
    Msample6n nfet_01v8_lvt 5.92 0.15 1 {bottom6 smp vin}
    Msample5n nfet_01v8_lvt 2.96 0.15 1 {bottom5 smp vin}
    Msample4n nfet_01v8_lvt 1.48 0.15 1 {bottom4 smp vin}
    Msample3n nfet_01v8_lvt 0.74 0.15 1 {bottom3 smp vin}
    Msampletn nfet_01v8_lvt 0.74 0.15 1 {bt smp vin}
    Mgnd6 nfet_01v8 2.96 1 2 {bottom6 gnd_on6 vss}
    Mgnd5 nfet_01v8 2.96 1 1 {bottom5 gnd_on5 vss}
    Mgnd4 nfet_01v8 1.48 1 1 {bottom4 gnd_on4 vss}
    Mgnd3 nfet_01v8 0.74 1 1 {bottom3 gnd_on3 vss}
} {
    set mos($name) [list $model $w $l $nf $nets]
}
foreach bit {6 5 4 3} {
    foreach {name model w nets} [list \
        Mrefdrv${bit}pa pfet_01v8 0.84 [list ref_on_b$bit b$bit vdda] \
        Mrefdrv${bit}pb pfet_01v8 0.84 [list ref_on_b$bit cnv vdda] \
        Mrefdrv${bit}na nfet_01v8 0.84 [list ref_on_b$bit b$bit refdrv${bit}_stack] \
        Mrefdrv${bit}nb nfet_01v8 0.84 [list refdrv${bit}_stack cnv vss] \
        Mgnddrv${bit}pa pfet_01v8 1.68 [list gnddrv${bit}_stack cnv_b vdda] \
        Mgnddrv${bit}pb pfet_01v8 1.68 [list gnd_on$bit b$bit gnddrv${bit}_stack] \
        Mgnddrv${bit}na nfet_01v8 0.42 [list gnd_on$bit b$bit vss] \
        Mgnddrv${bit}nb nfet_01v8 0.42 [list gnd_on$bit cnv_b vss]] {
        set mos($name) [list $model $w 0.15 1 $nets]
    }
}

# Rows from the left, one bit after another
set prow_names {Mcnvp Mrstinvp}
set nrow_names {Mreset Mrstdummy Mrstinvn Mcnvn}
foreach bit {6 5 4 3} {
    lappend prow_names Msample${bit}p Mref$bit Mrefdrv${bit}pa Mrefdrv${bit}pb Mgnddrv${bit}pa Mgnddrv${bit}pb
    lappend nrow_names Msample${bit}n Mgnd$bit Mrefdrv${bit}na Mrefdrv${bit}nb Mgnddrv${bit}na Mgnddrv${bit}nb
}
lappend prow_names Msampletp
lappend nrow_names Msampletn

set bottom_nets {bottom6 bottom5 bottom4 bottom3 bt}

# Vertical metal2 lines below the array keep 0.55 um from any other on another net
proc clear_of {xs taken} {
    foreach x $xs {
        foreach other $taken {
            if {abs($x - $other) < 0.55} {return 0}
        }
    }
    return 1
}

# Each device gives its finger strips (source on even, drain on odd) and its gate, reached
# by a metal1 jog 0.5 um left of the first strip. Devices stand 0.7 um apart in diffusion.
# Bottom-plate tracks come down into channel A above every other bus there, so only the
# pfet strips on a bottom plate must keep clear of them.
proc place_row {names cursor tracks} {
    set row {}
    foreach name $names {
        lassign $::mos($name) model w l nf nets
        lassign $nets drain gate source
        set pitch [expr {$l + 0.29}]
        set left $cursor
        for {set step 0} {$step < 400} {incr step} {
            set xs [list [expr {$left + 0.145 - 0.5}]]
            set bottom_xs {}
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$left + 0.145 + $k * $pitch}]
                lappend xs $x
                if {[lsearch -exact $::bottom_nets [expr {$k % 2 ? $drain : $source}]] >= 0} {
                    lappend bottom_xs $x
                }
            }
            if {[clear_of $bottom_xs $tracks]} break
            set left [expr {$left + 0.05}]
        }
        if {![clear_of $bottom_xs $tracks]} {error "no room for $name"}
        lappend row [list $name $model $w $l $nf $nets $left $xs]
        set cursor [expr {$left + $nf * $pitch + 0.29 + 0.7}]
    }
    return $row
}

set track_xs {}
foreach item $tracks {
    lappend track_xs [lindex $item 1]
}
set frame_stub_x [expr {$frame_left + 0.3}]
set start 0.0
set prow [place_row $prow_names $start $track_xs]
set nrow [place_row $nrow_names $start {}]

proc row_xs {row} {
    set all {}
    foreach device $row {
        lappend all {*}[lindex $device 7]
    }
    return $all
}
set pxs [row_xs $prow]
set nxs [row_xs $nrow]

# channel A takes the pfet terminals and the bottom-plate tracks, channel B the nfet terminals
proc terminals {row} {
    set out {}
    foreach device $row {
        lassign $device name model w l nf nets left xs
        lassign $nets drain gate source
        lappend out [list $gate [lindex $xs 0]]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend out [list [expr {$k % 2 ? $drain : $source}] [lindex $xs [expr {$k + 1}]]]
        }
    }
    return $out
}

set a_terms [terminals $prow]
set b_terms [terminals $nrow]
foreach item $tracks {
    lappend a_terms [lrange $item 0 1]
}
lappend b_terms [list vss $frame_stub_x]
lappend b_terms [list top $top_x]

proc free_x {preferred taken spacing} {
    for {set step 0} {$step < 4000} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]
        set x [expr {round(($preferred + $offset) * 200.0) / 200.0}]
        if {$x < $::start} continue
        set clear 1
        foreach other $taken {
            if {abs($x - $other) < $spacing} {set clear 0; break}
        }
        if {$clear} {return $x}
    }
    error "no free column near $preferred"
}

# Nets met in both channels cross the rows in metal4, above every metal2 line
set links {}
set link_xs {}
foreach net [lsort -unique [lmap item $a_terms {lindex $item 0}]] {
    if {[lsearch -exact [lmap item $b_terms {lindex $item 0}] $net] < 0} continue
    set sum 0.0
    set n 0
    foreach item [concat $a_terms $b_terms] {
        if {[lindex $item 0] eq $net} {
            set sum [expr {$sum + [lindex $item 1]}]
            incr n
        }
    }
    set x [free_x [expr {$sum / $n}] $link_xs 0.7]
    lappend link_xs $x
    lappend links [list $net $x]
    lappend a_terms [list $net $x]
    lappend b_terms [list $net $x]
}

# well and substrate taps, each reached from its own channel
set ntap_x [free_x $start [concat $pxs $track_xs] 0.55]
set ptap_x [free_x $start $nxs 0.55]
lappend a_terms [list vdda $ntap_x]
lappend b_terms [list vss $ptap_x]

# Buses in metal3, packed from the left, with the given nets on the top lanes in that order
set lane_pitch 0.66
proc assign_buses {terms first} {
    foreach item $terms {
        lassign $item net x
        if {![info exists low($net)] || $x < $low($net)} {set low($net) $x}
        if {![info exists high($net)] || $x > $high($net)} {set high($net) $x}
    }
    set spans {}
    foreach net [array names low] {
        set x1 [expr {$low($net) - 0.25}]
        set x2 [expr {max($high($net) + 0.25, $x1 + 1.2)}]
        lappend spans [list $net $x1 $x2]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set result {}
    foreach net $first {
        set index [lsearch -exact -index 0 $spans $net]
        lassign [lindex $spans $index] net x1 x2
        lappend result [list $net [llength $ends] $x1 $x2]
        lappend ends 1e9
        set spans [lreplace $spans $index $index]
    }
    foreach span $spans {
        lassign $span net x1 x2
        set lane -1
        for {set k [llength $first]} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.5 <= $x1} {set lane $k; break}
        }
        if {$lane < 0} {
            set lane [llength $ends]
            lappend ends $x2
        } else {
            lset ends $lane $x2
        }
        lappend result [list $net $lane $x1 $x2]
    }
    return [list [llength $ends] $result]
}

lassign [assign_buses $a_terms $bottom_nets] a_lanes a_buses
lassign [assign_buses $b_terms {}] b_lanes b_buses

# FLOORPLAN, top down from the frame
set a_top [expr {$frame_bottom - 1.0}]
proc lane_y {top lane} { return [expr {$top - 0.4 - $lane * $::lane_pitch}] }
set a_bottom [expr {$a_top - 0.1 - $a_lanes * $lane_pitch}]
set p_tallest 0.0
foreach device $prow {set p_tallest [expr {max($p_tallest, [lindex $device 2])}]}
set p_diff [expr {$a_bottom - 0.6 - 0.435 - $p_tallest}]
set ntap_y [expr {$p_diff - 0.795}]
set ptap_y [expr {$p_diff - 1.805}]
set n_diff [expr {$p_diff - 2.61}]
set n_tallest 0.0
foreach device $nrow {set n_tallest [expr {max($n_tallest, [lindex $device 2])}]}
set b_top [expr {$n_diff - $n_tallest - 0.39 - 0.6}]

foreach {channel top} [list a $a_top b $b_top] {
    foreach bus [set ${channel}_buses] {
        lassign $bus net lane x1 x2
        set y [lane_y $top $lane]
        set bus_y($channel,$net) $y
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        set bus_box($channel,$net) [list $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]]
    }
}

# devices, strips and gates
proc draw_row {row side base} {
    foreach device $row {
        lassign $device name model w l nf nets left xs
        lassign $nets drain gate source
        set pitch [expr {$l + 0.29}]
        if {$side eq "p"} {
            set bottom $base
            box values [grid [expr {$left - 0.18}]] [grid [expr {$bottom - 0.31}]] [grid [expr {$left - 0.18}]] [grid [expr {$bottom - 0.31}]]
            magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc 1 botc 0
            set gate_y [expr {$bottom + $w + 0.32}]
            set channel a
        } else {
            set bottom [expr {$base - $w}]
            box values [grid $left] [grid [expr {$bottom - 0.44}]] [grid $left] [grid [expr {$bottom - 0.44}]]
            magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc 0 botc 1
            set gate_y [expr {$bottom - 0.275}]
            set channel b
        }
        select cell $name
        lassign [box values] llx lly urx ury
        set expected [expr {$nf * $pitch + 0.29 + ($side eq "p" ? 0.36 : 0.0)}]
        if {abs(($urx - $llx) / 200.0 - $expected) > 0.006} {
            error "$name drawn [expr {($urx - $llx) / 200.0}] um wide, expected $expected"
        }
        select clear

        set last_gate [expr {$left + 0.145 + ($nf - 0.5) * $pitch}]
        set gate_x [lindex $xs 0]
        rect m1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.115}] [expr {$last_gate + 0.1}] [expr {$gate_y + 0.115}]
        via via1 $gate_x $gate_y
        vline m2 $gate_x $gate_y $::bus_y($channel,$gate) 0.2
        via via2 $gate_x $::bus_y($channel,$gate)

        set middle [expr {$bottom + $w / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [lindex $xs [expr {$k + 1}]]
            set net [expr {$k % 2 ? $drain : $source}]
            via via1 $x $middle
            vline m2 $x $middle $::bus_y($channel,$net) 0.2
            via via2 $x $::bus_y($channel,$net)
        }
    }
}

draw_row $prow p $p_diff
draw_row $nrow n $n_diff

# n-well over the pfet row, with its vdda tap strip below the devices
set p_left [expr {[lindex $prow 0 6] - 1.2}]
set p_last [lindex $prow end]
set p_right [expr {[lindex $p_last 6] + [lindex $p_last 4] * ([lindex $p_last 3] + 0.29) + 0.29 + 0.5}]
set p_left [expr {min($p_left, $ntap_x - 0.6)}]
rect nwell $p_left [expr {$ntap_y - 0.4}] $p_right [expr {$p_diff + $p_tallest + 0.6}]
set n_last [lindex $nrow end]
set n_left [expr {min([lindex $nrow 0 6] - 1.2, $ptap_x - 0.6)}]
set n_right [expr {[lindex $n_last 6] + [lindex $n_last 4] * ([lindex $n_last 3] + 0.29) + 0.29 + 0.5}]

proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y - 0.165}] [expr {$x2 - 0.06}] [expr {$y + 0.165}]
}
tap_strip nsd nsc [expr {$p_left + 0.3}] [expr {$p_right - 0.3}] $ntap_y
tap_strip psd psc $n_left $n_right $ptap_y
via via1 $ntap_x $ntap_y
vline m2 $ntap_x $ntap_y $bus_y(a,vdda) 0.2
via via2 $ntap_x $bus_y(a,vdda)
via via1 $ptap_x $ptap_y
vline m2 $ptap_x $ptap_y $bus_y(b,vss) 0.2
via via2 $ptap_x $bus_y(b,vss)

# bottom-plate tracks end in channel A, links cross both rows in metal4
foreach item $tracks {
    lassign $item net x y
    vline m2 $x $y $bus_y(a,$net) 0.2
    via via2 $x $bus_y(a,$net)
}
foreach item $links {
    lassign $item net x
    vline m4 $x $bus_y(a,$net) $bus_y(b,$net) 0.3
    via via3 $x $bus_y(a,$net)
    via via3 $x $bus_y(b,$net)
}

# frame to vss, top plate down the left side to the reset switch
vline m2 $frame_stub_x [expr {$frame_bottom + 0.3}] $bus_y(b,vss) 0.2
via via2 $frame_stub_x [expr {$frame_bottom + 0.3}]
via via2 $frame_stub_x $bus_y(b,vss)
vline m4 $top_x $join_y $bus_y(b,top) 0.6
via via3 $top_x $bus_y(b,top)

draw_vias

# PORTS
set index 0
foreach net {top vin vref vcm bt b6 b5 b4 b3 rst_top smp smp_b cnv vdda vss} {
    incr index
    set channel [expr {[info exists bus_box(a,$net)] ? "a" : "b"}]
    lassign $bus_box($channel,$net) x1 y1 x2 y2
    box values [grid $x1] [grid $y1] [grid [expr {$x1 + 1.0}]] [grid $y2]
    label $net c m3
    port make $index
}

select top cell
lassign [box values] llx lly urx ury
puts [format "cdac core %.2f x %.2f um" [expr {($urx - $llx) / 200.0}] [expr {($ury - $lly) / 200.0}]]
gds write cdac.gds
quit -noprompt
