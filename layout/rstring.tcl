if {[catch {

cellname rename (UNNAMED) rstring
edit
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# A gate contact takes via1_wide, whose longer metal ends lie along the rows; other vias on
# metal1 to metal2 are via1_tall.

# STRING
# Ten res_high_po units of one size in one row, all upright: a dummy at each end with both
# heads on vss, and the eight segments between them. Segment k lies in column k.
set resistor_pitch 1.17   ;# 0.69 um body and the generator's 0.48 um resistor spacing
set resistor_length 38.7
set string_bottom -1.0
set head 2.08             ;# contact head drawn by the generator at each end
set string_top [expr {$string_bottom + $resistor_length + 2 * $head}]

proc column_left {column} { return [expr {$column * $::resistor_pitch}] }
proc column_x {column} { return [expr {[column_left $column] + 0.345}] }

foreach {column name} {
    0 Rdummy0 1 Rsegment1 2 Rsegment2 3 Rsegment3 4 Rsegment4
    5 Rsegment5 6 Rsegment6 7 Rsegment7 8 Rsegment8 9 Rdummy9
} {
    set x [column_left $column]
    box values [grid $x] [grid $string_bottom] [grid $x] [grid $string_bottom]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name \
        w 0.69 l $resistor_length nx 1 guard 0
}

# Head straps join two neighbouring heads on their outer metal1
set bottom_band [list [expr {$string_bottom + 0.03}] [expr {$string_bottom + 1.06}]]
set top_band [list [expr {$string_top - 1.06}] [expr {$string_top - 0.03}]]
foreach {end left} {
    bottom 0
    top 1 bottom 2 top 3 bottom 4 top 5 bottom 6 top 7
} {
    lassign [set ${end}_band] y1 y2
    rect m1 [expr {[column_left $left] + 0.05}] $y1 [expr {[column_left [expr {$left + 1}]] + 0.64}] $y2
}

# vss: the left dummy is shorted along its body, and a metal2 link under the bottom heads
# joins it to the right dummy, which meets the slice rails
vline m1 [column_x 0] [expr {$string_bottom + 0.03}] [expr {$string_top - 0.03}] 0.3
set link_y [expr {$string_bottom + 0.6}]
hline m2 $link_y [expr {[column_x 0] - 0.13}] [expr {[column_x 9] + 0.13}] 0.3
via via1_tall [column_x 0] $link_y
via via1_tall [column_x 9] $link_y

# vref leaves the bottom head of segment 8 downwards
set cell_bottom [expr {$string_bottom - 0.6}]
rect m1 [expr {[column_left 8] + 0.05}] $cell_bottom [expr {[column_left 8] + 0.64}] [expr {$string_bottom + 0.5}]

# SLICES
# One slice a tap, stacked from tap 0 at the bottom. Odd slices are mirrored so that
# neighbours share their rails: vss on even rails, vdda on odd ones. A slice is drawn in its
# own offsets, u up from its vss rail and x from the table below.
set slice_height 5.1
set slice_left 12.5                          ;# 1.28 um clear of the string's right body
set tg [expr {$slice_left + 0.9}]            ;# transmission gate
set inverter [expr {$tg + 1.25}]
set select [expr {$inverter + 1.15}]         ;# nand input from sel
set convert [expr {$select + 1.1}]           ;# nand input from cnv
set enable_x [expr {$tg + 0.75}]             ;# inverter output strap
set nand_out_x [expr {$inverter + 0.6}]      ;# nand output strap from its nfet
set nand_join_x [expr {$select + 0.55}]      ;# nand output from its pfets
set vdda_x [expr {$convert + 0.8}]
set vss_x [expr {$convert + 1.4}]
set slice_right [expr {$convert + 1.8}]

set n_top 1.45          ;# every nfet's diffusion ends here, gate contact above
set p_bottom 3.25       ;# every pfet's diffusion starts here, gate contact below
set track_sel {2.03 2.26}
set track_nand {2.40 2.63}
set tap_u 2.5           ;# string tap arrives in metal2
set nwell_u 2.7

proc rail_y {rail} { return [expr {$rail * $::slice_height}] }

proc set_slice {k} {
    if {$k % 2 == 0} {
        set ::base [rail_y $k]
        set ::dir 1
    } else {
        set ::base [rail_y [expr {$k + 1}]]
        set ::dir -1
    }
}

proc u {offset} { return [expr {$::base + $::dir * $offset}] }
proc srect {layer x1 u1 x2 u2} { rect $layer $x1 [u $u1] $x2 [u $u2] }
proc svia {layer x offset} { via $layer $x [u $offset] }

# A kit MOSFET with its diffusion centred on x between u1 and u2 and its gate contact
# towards the slice middle. Below or above the diffusion the generator's cell reaches 0.13 um
# further (poly end) for an nfet and 0.31 um (n-well) for a pfet.
proc device {name model w l x u1 u2 side} {
    set y1 [expr {min([u $u1], [u $u2])}]
    set y2 [expr {max([u $u1], [u $u2])}]
    set towards_top [expr {($side eq "n") == ($::dir > 0)}]
    set reach [expr {$side eq "n" ? 0.13 : 0.31}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc $towards_top botc [expr {!$towards_top}]
    select cell $name
    lassign [box values] llx lly urx ury
    set left [expr {[grid $x] - ($urx - $llx) / 2}]
    if {$towards_top} {
        set bottom [grid [expr {$y1 - $reach}]]
    } else {
        set bottom [expr {[grid [expr {$y2 + $reach}]] - ($ury - $lly)}]
    }
    move to $left $bottom
    select clear
}

# Pad of a gate contact, in u, for an nfet and a pfet
set n_pad [list [expr {$n_top + 0.16}] [expr {$n_top + 0.39}]]
set p_pad [list [expr {$p_bottom - 0.435}] [expr {$p_bottom - 0.205}]]
set n_pad_u [expr {$n_top + 0.275}]
set p_pad_u [expr {$p_bottom - 0.32}]

proc slice {k} {
    global tg inverter select convert enable_x nand_out_x nand_join_x
    global n_top p_bottom track_sel track_nand tap_u n_pad p_pad n_pad_u p_pad_u slice_height
    set_slice $k
    set n_bottom_tg [expr {$n_top - 0.42}]
    set n_bottom [expr {$n_top - 0.84}]
    set p_top_tg [expr {$p_bottom + 1.26}]
    set p_top [expr {$p_bottom + 0.84}]

    # devices
    device Mmux${k}n nfet_01v8_lvt 0.42 0.15 $tg $n_bottom_tg $n_top n
    device Mmux${k}p pfet_01v8_lvt 1.26 0.35 $tg $p_bottom $p_top_tg p
    device Menable${k}n nfet_01v8 0.42 0.15 $inverter $n_bottom_tg $n_top n
    device Menable${k}p pfet_01v8 0.84 0.15 $inverter $p_bottom $p_top p
    device Mselect${k}na nfet_01v8 0.84 0.15 $select $n_bottom $n_top n
    device Mselect${k}pa pfet_01v8 0.84 0.15 $select $p_bottom $p_top p
    device Mselect${k}nb nfet_01v8 0.84 0.15 $convert $n_bottom $n_top n
    device Mselect${k}pb pfet_01v8 0.84 0.15 $convert $p_bottom $p_top p

    # transmission gate: tap on the left strips, bt on the right, both in metal2
    set n_middle [expr {($n_bottom_tg + $n_top) / 2}]
    set p_middle [expr {($p_bottom + $p_top_tg) / 2}]
    foreach dx {-0.27 0.27} {
        svia via1_tall [expr {$tg + $dx}] $n_middle
        svia via1_tall [expr {$tg + $dx}] $p_middle
    }
    if {$k == 0} {
        srect m2 [expr {$tg - 0.4}] 0 [expr {$tg - 0.14}] $p_middle
        svia via1_tall [expr {$tg - 0.27}] 0
    } else {
        srect m2 [expr {$tg - 0.4}] $n_middle [expr {$tg - 0.14}] $p_middle
    }

    # enable: inverter drains to the nfet gate of the transmission gate
    srect m1 [expr {$enable_x - 0.115}] [expr {$n_top - 0.3}] [expr {$enable_x + 0.115}] [expr {$p_bottom + 0.3}]
    srect m1 [expr {$enable_x - 0.115}] [expr {$n_top - 0.3}] [expr {$inverter - 0.105}] $n_top
    srect m1 [expr {$enable_x - 0.115}] $p_bottom [expr {$inverter - 0.105}] [expr {$p_bottom + 0.3}]
    srect m1 [expr {$tg - 0.145}] [lindex $n_pad 0] [expr {$enable_x + 0.115}] [lindex $n_pad 1]

    # enable_b: both inverter gates, and the pfet gate of the transmission gate in li
    srect m1 [expr {$inverter - 0.115}] [lindex $n_pad 0] [expr {$inverter + 0.115}] [lindex $p_pad 1]
    srect li $tg [expr {$p_bottom - 0.405}] $inverter [expr {$p_bottom - 0.235}]
    srect m1 [expr {$tg - 0.155}] 2.6 [expr {$tg + 0.155}] [lindex $p_pad 1]
    srect m1 [expr {$inverter - 0.115}] [lindex $track_nand 0] [expr {$nand_join_x + 0.115}] [lindex $track_nand 1]
    srect m1 [expr {$nand_out_x - 0.115}] [expr {$n_top - 0.3}] [expr {$nand_out_x + 0.115}] [lindex $track_nand 1]
    srect m1 [expr {$nand_out_x - 0.115}] [expr {$n_top - 0.3}] [expr {$select - 0.105}] $n_top
    srect m1 [expr {$nand_join_x - 0.115}] [lindex $track_nand 0] [expr {$nand_join_x + 0.115}] [expr {$p_bottom + 0.3}]
    srect m1 [expr {$select + 0.105}] $p_bottom [expr {$convert - 0.105}] [expr {$p_bottom + 0.3}]

    # nand stack between its two nfets
    srect m1 [expr {$select + 0.105}] [expr {$n_top - 0.3}] [expr {$convert - 0.105}] $n_top

    # supplies
    srect m1 [expr {$inverter + 0.105}] 0 [expr {$inverter + 0.335}] $n_bottom_tg
    srect m1 [expr {$convert + 0.105}] 0 [expr {$convert + 0.335}] $n_bottom
    foreach x [list [expr {$inverter + 0.22}] [expr {$select - 0.22}] [expr {$convert + 0.22}]] {
        srect m1 [expr {$x - 0.115}] $p_top [expr {$x + 0.115}] $slice_height
    }

    # sel: both gates of the select column, out to the right edge on its own track
    svia via1_wide $select $n_pad_u
    svia via1_wide $select $p_pad_u
    srect m2 [expr {$select - 0.13}] $n_pad_u [expr {$select + 0.13}] $p_pad_u
    srect m1 [expr {$select - 0.115}] [lindex $n_pad 0] [expr {$select + 0.115}] [lindex $track_sel 1]
    srect m1 [expr {$select - 0.145}] [lindex $track_sel 0] $::slice_right [lindex $track_sel 1]

    # cnv: both gates of the convert column onto the cnv line
    svia via1_wide $convert $n_pad_u
    svia via1_wide $convert $p_pad_u
}

for {set k 0} {$k < 8} {incr k} {
    slice $k
}

# Rails, each over a tap strip: vss with substrate taps on even rails, vdda with well taps on odd
for {set rail 0} {$rail <= 8} {incr rail} {
    set y [rail_y $rail]
    if {$rail % 2 == 0} {
        tap_strip psd psc [expr {$slice_left + 0.25}] [expr {$slice_right - 0.25}] $y
        set left [expr {$rail == 0 || $rail == 8 ? [column_x 9] : $slice_left}]
        hline m1 $y $left $slice_right 0.48
        via via1_tall $vss_x $y
    } else {
        tap_strip nsd nsc [expr {$slice_left + 0.25}] [expr {$slice_right - 0.25}] $y
        hline m1 $y $slice_left $slice_right 0.48
        via via1_tall $vdda_x $y
        rect nwell $slice_left [expr {$y - $slice_height + $nwell_u}] $slice_right [expr {$y + $slice_height - $nwell_u}]
    }
}

# Vertical lines in metal2 through every slice
set column_top [rail_y 8]
vline m2 [expr {$tg + 0.27}] $cell_bottom $column_top 0.26
vline m2 $convert 0 $string_top 0.26
vline m2 $vdda_x [rail_y 1] $string_top 0.4
vline m2 $vss_x $cell_bottom $column_top 0.4

# TAPS
# Tap k joins segments k and k + 1 at one end of the string, runs in metal1 over the body
# of segment k + 1 to its slice's height, and crosses to the slice in metal2.
foreach {tap end} {1 top 2 bottom 3 top 4 bottom 5 top 6 bottom 7 top} {
    set_slice $tap
    set y [u $tap_u]
    set x [column_x [expr {$tap + 1}]]
    if {$end eq "top"} {
        vline m1 $x [expr {$y - 0.16}] [expr {$string_top - 0.03}] 0.3
    } else {
        vline m1 $x [expr {$string_bottom + 0.03}] [expr {$y + 0.16}] 0.3
    }
    via via1_tall $x $y
    hline m2 $y [expr {$x - 0.13}] [expr {$tg - 0.14}] 0.3
}

draw_vias

# PORTS
port_label 1 vref m1 [expr {[column_left 8] + 0.05}] $cell_bottom [expr {[column_left 8] + 0.64}] [expr {$cell_bottom + 0.4}]
port_label 2 vss m2 [expr {$vss_x - 0.2}] $cell_bottom [expr {$vss_x + 0.2}] [expr {$cell_bottom + 0.4}]
port_label 3 bt m2 [expr {$tg + 0.14}] $cell_bottom [expr {$tg + 0.4}] [expr {$cell_bottom + 0.4}]
for {set k 0} {$k < 8} {incr k} {
    set_slice $k
    set y1 [u [lindex $track_sel 0]]
    set y2 [u [lindex $track_sel 1]]
    port_label [expr {4 + $k}] sel$k m1 [expr {$slice_right - 0.3}] $y1 $slice_right $y2
}
port_label 12 cnv m2 [expr {$convert - 0.13}] [expr {$string_top - 0.4}] [expr {$convert + 0.13}] $string_top
port_label 13 vdda m2 [expr {$vdda_x - 0.2}] [expr {$string_top - 0.4}] [expr {$vdda_x + 0.2}] $string_top

write_cell rstring

} message]} {
    puts stderr "rstring.tcl: $message"
    exit 1
}
quit -noprompt
