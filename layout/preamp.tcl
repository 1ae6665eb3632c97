if {[catch {

cellname rename (UNNAMED) preamp
edit
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# A tap strip standing from y1 to y2, centred on x
proc tap_column {diff contact x y1 y2} {
    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.165}] [expr {$y1 + 0.04}] [expr {$x + 0.165}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x - 0.165}] [expr {$y1 + 0.06}] [expr {$x + 0.165}] [expr {$y2 - 0.06}]
}

# DEVICES
# A kit MOSFET placed by the left edge and bottom of its diffusion, with its gate contacts
# above (top) or below (bottom) the diffusion. The generator's cell reaches past the diffusion
# by the n-well (pfet) or the poly and its contact (nfet).
proc device {name model w l nf left bottom contact} {
    set pfet [string match pfet* $model]
    if {$pfet} {
        set reach_x 0.18
        set below [expr {$contact eq "bottom" ? 0.5 : 0.31}]
        set height [expr {$w + 0.81}]
    } else {
        set reach_x 0
        set below [expr {$contact eq "bottom" ? 0.44 : 0.13}]
        set height [expr {$w + 0.57}]
    }
    set top [expr {$contact eq "top"}]
    box values [grid [expr {$left - $reach_x}]] [grid [expr {$bottom - $below}]] \
        [grid [expr {$left - $reach_x}]] [grid [expr {$bottom - $below}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]
    select cell $name
    lassign [box values] llx lly urx ury
    set width [expr {$nf * ($l + 0.29) + 0.29 + 2 * $reach_x}]
    if {abs(($urx - $llx) / 200.0 - $width) > 0.006 || abs(($ury - $lly) / 200.0 - $height) > 0.006} {
        error "$name drawn [expr {($urx - $llx) / 200.0}] by [expr {($ury - $lly) / 200.0}] um"
    }
    select clear
}

# Strip k and gate k of a row of fingers whose diffusion starts at left
proc strip {left l k} { return [expr {$left + 0.145 + $k * ($l + 0.29)}] }
proc gate {left l k} { return [expr {$left + 0.145 + ($k + 0.5) * ($l + 0.29)}] }

# Gate pad of a row: its centre is 0.275 um (nfet) or 0.32 um (pfet) off the diffusion
proc pad_y {side bottom w contact} {
    set offset [expr {$side eq "p" ? 0.32 : 0.275}]
    if {$contact eq "top"} {
        return [expr {$bottom + $w + $offset}]
    }
    return [expr {$bottom - $offset}]
}

# metal1 bar over the gate pads of fingers first..last
proc gate_bar {left l first last y} {
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {[gate $left $l $first] - $half}] [expr {$y - 0.115}] \
        [expr {[gate $left $l $last] + $half}] [expr {$y + 0.115}]
}

# A dummy or tie: metal1 over both strips and the gate pad of a single finger, from y1 to y2
proc slab {left l y1 y2} {
    rect m1 [expr {$left + 0.03}] $y1 [expr {$left + $l + 0.55}] $y2
}

# FLOORPLAN
# Bottom to top: vss rail, the loads (two rows of nfets with their gates in the channel between
# them), a substrate tap, the input pair (two rows of pfets, gates in their own channel), and the
# tail units under the vdda rail. Every row is centred on x = centre.
set centre 10.875
set cell_width 21.75
set cell_top 24.6

set vss_y 0.3
set load_low 0.85        ;# diffusion bottoms of the rows
set load_high 3.94
set substrate_tap_y 5.74
set nwell_bottom 6.195
set pair_low 6.7
set pair_high 13.63
set tail_bottom 19.67
set vdda_y 24.175

set load_w 1.25
set load_l 3
set pair_w 5
set pair_l 1
set tail_w 4
set tail_l 2

# Diffusion lefts: active rows of four (loads) and eight (pair) fingers, and their dummies
set load_left [expr {$centre - (4 * ($load_l + 0.29) + 0.29) / 2}]
set load_dummies [list [expr {$load_left - 0.27 - ($load_l + 0.58)}] [expr {$load_left + 4 * ($load_l + 0.29) + 0.29 + 0.27}]]
set pair_left [expr {$centre - (8 * ($pair_l + 0.29) + 0.29) / 2}]
set pair_dummies [list [expr {$pair_left - 0.27 - ($pair_l + 0.58)}] [expr {$pair_left + 8 * ($pair_l + 0.29) + 0.29 + 0.27}]]
set tail_pitch 2.85
set tail_left [expr {$centre - (6 * $tail_pitch + $tail_l + 0.58) / 2}]

# LOADS
# The lower row reads ML1 ML2 ML2 ML1 and the upper row ML2 ML1 ML1 ML2, one finger each, and
# the upper row is the lower one turned over, so outp and outn swap under a half turn.
device Mloadlow nfet_01v8 $load_w $load_l 4 $load_left $load_low top
device Mloadhigh nfet_01v8 $load_w $load_l 4 $load_left $load_high bottom
foreach left $load_dummies suffix {left right} {
    device Mloadlow$suffix nfet_01v8 $load_w $load_l 1 $left $load_low top
    device Mloadhigh$suffix nfet_01v8 $load_w $load_l 1 $left $load_high bottom
    slab $left $load_l $vss_y $substrate_tap_y
}

set load_pad_low [pad_y n $load_low $load_w top]
set load_pad_high [pad_y n $load_high $load_w bottom]
set outp_y [expr {$load_pad_low + 0.415}]
set outn_y [expr {$load_pad_high - 0.415}]
if {abs($outn_y - $outp_y - 0.46) > 0.001} {error "load channel tracks $outp_y and $outn_y"}

# Diode connections: each drain strip joins the gate pads beside it
set low_top [expr {$load_low + $load_w}]
foreach {row pad_y y1 y2} [list \
    low $load_pad_low [expr {$low_top - 0.05}] [expr {$load_pad_low + 0.115}] \
    high $load_pad_high [expr {$load_pad_high - 0.115}] [expr {$load_high + 0.05}]] {
    foreach {first last k} {0 0 0  1 2 2  3 3 4} {
        gate_bar $load_left $load_l $first $last $pad_y
        set x [strip $load_left $load_l $k]
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        if {$k == 0} {rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.35}] $y2}
        if {$k == 4} {rect m1 [expr {$x - 0.35}] $y1 [expr {$x + 0.115}] $y2}
        if {$k == 2} {rect m1 [expr {$x - 0.35}] $y1 [expr {$x + 0.35}] $y2}
    }
}

# Sources: the lower row's to the vss rail, the upper row's to the substrate tap
foreach k {1 3} {
    set x [strip $load_left $load_l $k]
    vline m1 $x $vss_y $load_low 0.23
    vline m1 $x [expr {$load_high + $load_w}] $substrate_tap_y 0.23
}

# Channel: outp on the lower track, outn on the upper one. Outer pads take the track on their
# own side; the middle pads cross to the far track, one either side of the centre.
set outer_x [list [gate $load_left $load_l 0] [gate $load_left $load_l 3]]
foreach x $outer_x {
    vline m1 $x $load_pad_low $outp_y 0.23
    via via1 $x $outp_y
    vline m1 $x $outn_y $load_pad_high 0.23
    via via1 $x $outn_y
}
set cross 0.6
vline m1 [expr {$centre + $cross}] $load_pad_low $outn_y 0.23
via via1 [expr {$centre + $cross}] $outn_y
vline m1 [expr {$centre - $cross}] $outp_y $load_pad_high 0.23
via via1 [expr {$centre - $cross}] $outp_y

set drain_left 0.7
hline m2 $outp_y $drain_left $cell_width 0.26
hline m2 $outn_y $drain_left $cell_width 0.26

# SUBSTRATE TAPS
set row_start 0.3
set row_end [expr {$cell_width - 0.3}]
tap_strip psd psc $row_start $row_end $vss_y
hline m1 $vss_y 0 $cell_width 0.48
tap_strip psd psc $row_start $row_end $substrate_tap_y
hline m1 $substrate_tap_y $row_start $row_end 0.48

# INPUT PAIR
# The upper row reads MI1 MI2 MI2 MI1 and the lower row MI2 MI1 MI1 MI2, two fingers each, with
# strips tail, drain, tail. The lower row is the upper one turned over.
device Mpairhigh pfet_01v8_lvt $pair_w $pair_l 8 $pair_left $pair_high bottom
device Mpairlow pfet_01v8_lvt $pair_w $pair_l 8 $pair_left $pair_low top
foreach left $pair_dummies suffix {left right} {
    device Mpairhigh$suffix pfet_01v8_lvt $pair_w $pair_l 1 $left $pair_high bottom
    device Mpairlow$suffix pfet_01v8_lvt $pair_w $pair_l 1 $left $pair_low top
}

set pair_pad_low [pad_y p $pair_low $pair_w top]
set pair_pad_high [pad_y p $pair_high $pair_w bottom]
set inn_y [expr {$pair_pad_low + 0.415}]
set inp_y [expr {$pair_pad_high - 0.415}]
if {abs($inp_y - $inn_y - 0.46) > 0.001} {error "gate channel tracks $inn_y and $inp_y"}

# Gates: pairs of fingers at the ends, four in the middle
foreach pad_y [list $pair_pad_low $pair_pad_high] {
    foreach {first last} {0 1  2 5  6 7} {
        gate_bar $pair_left $pair_l $first $last $pad_y
    }
}
set pair_outer_x [list [strip $pair_left $pair_l 1] [strip $pair_left $pair_l 7]]
foreach x $pair_outer_x {
    vline m1 $x $pair_pad_low $inn_y 0.23
    via via1 $x $inn_y
    vline m1 $x $inp_y $pair_pad_high 0.23
    via via1 $x $inp_y
}
vline m1 [expr {$centre + $cross}] $pair_pad_low $inp_y 0.23
via via1 [expr {$centre + $cross}] $inp_y
vline m1 [expr {$centre - $cross}] $inn_y $pair_pad_high 0.23
via via1 [expr {$centre - $cross}] $inn_y
set channel_left [expr {[gate $pair_left $pair_l 0] - 0.3}]
set channel_right [expr {[gate $pair_left $pair_l 7] + 0.3}]
hline m2 $inn_y $channel_left $channel_right 0.26
hline m2 $inp_y $channel_left $channel_right 0.26

# Tail: the even strips of each row run out to a bar on the far side from the gates
set tail_low [expr {$pair_low - 0.35}]
set tail_high [expr {$pair_high + $pair_w + 0.3}]
set tail_drains {}
for {set unit 1} {$unit <= 5} {incr unit} {
    lappend tail_drains [expr {$tail_left + $unit * $tail_pitch + $tail_l + 0.435}]
}
hline m1 $tail_low [expr {[strip $pair_left $pair_l 0] - 0.115}] [expr {[strip $pair_left $pair_l 8] + 0.115}] 0.23
hline m1 $tail_high [expr {[strip $pair_left $pair_l 0] - 0.115}] [expr {[lindex $tail_drains end] + 0.13}] 0.23
foreach k {0 2 4 6 8} {
    set x [strip $pair_left $pair_l $k]
    vline m1 $x $tail_low $pair_low 0.23
    vline m1 $x [expr {$pair_high + $pair_w}] $tail_high 0.23
}

# The two tail bars meet in metal3 up the centre strip
vline m3 $centre $tail_low $tail_high 0.3
foreach y [list $tail_low $tail_high] {
    via via1_wide $centre $y
    via via2 $centre $y
}

# Drains: two metal2 tracks over each row, one a side, out to metal3 verticals at the cell
# sides, outp on the left and outn on the right. Track heights are turned over with the rows.
set pair_middle [expr {($pair_pad_low + $pair_pad_high) / 2}]
set drain_offset_p 1.5
set drain_offset_n 3.5
set drain_tracks [list \
    outp [expr {$pair_high + $drain_offset_p}] {1 7} \
    outn [expr {$pair_high + $drain_offset_n}] {3 5} \
    outn [expr {2 * $pair_middle - $pair_high - $drain_offset_p}] {1 7} \
    outp [expr {2 * $pair_middle - $pair_high - $drain_offset_n}] {3 5}]
set outp_x 1.0
set outn_x [expr {$cell_width - 1.0}]
set drain_right [expr {$cell_width - 0.8}]
foreach {net y strips} $drain_tracks {
    hline m2 $y $drain_left $drain_right 0.26
    foreach k $strips {
        via via1_tall [strip $pair_left $pair_l $k] $y
    }
    via via2 [set ${net}_x] $y
}
set riser_bottom [expr {$outp_y - 0.2}]
set riser_top [expr {$pair_high + $drain_offset_n + 0.2}]
vline m3 $outp_x $riser_bottom $riser_top 0.3
vline m3 $outn_x $riser_bottom $riser_top 0.3
via via2 $outp_x $outp_y
via via2 $outn_x $outn_y

# Dummies on vdda through metal1 to well taps beside them, which reach up to the tail dummies
set pair_top [expr {$pair_high + $pair_w}]
foreach left $pair_dummies side {-1 1} {
    set tap_x [expr {$side < 0 ? $left - 0.475 : $left + $pair_l + 0.58 + 0.475}]
    tap_column nsd nsc $tap_x $pair_low [expr {$tail_bottom - 0.8}]
    slab $left $pair_l $pair_low $pair_top
    rect m1 [expr {min($tap_x, $left + 0.8)}] $pair_low [expr {max($tap_x, $left + 0.8)}] $pair_top
    vline m1 $tap_x $pair_top [expr {$tail_bottom - 0.3}] 0.33
}

# TAIL
# Seven upright units of the bias cell's mirror size, the outer two as dummies. Each unit has its
# source on the left strip and its drain on the right one.
set tail_pad [pad_y p $tail_bottom $tail_w bottom]
for {set unit 0} {$unit < 7} {incr unit} {
    set left [expr {$tail_left + $unit * $tail_pitch}]
    device Mtail$unit pfet_01v8_lvt $tail_w $tail_l 1 $left $tail_bottom bottom
    if {$unit == 0 || $unit == 6} {
        slab $left $tail_l [expr {$tail_pad - 0.115}] $vdda_y
        continue
    }
    vline m1 [strip $left $tail_l 0] [expr {$tail_bottom + $tail_w}] $vdda_y 0.23
    set drain [strip $left $tail_l 1]
    via via1_tall $drain [expr {$tail_bottom + 0.3}]
    vline m2 $drain $tail_high [expr {$tail_bottom + 0.3}] 0.26
    via via1_wide $drain $tail_high
}

# vbp joins the five active gate pads and leaves over the left dummy in metal2
set vbp_first [gate [expr {$tail_left + $tail_pitch}] $tail_l 0]
set vbp_last [gate [expr {$tail_left + 5 * $tail_pitch}] $tail_l 0]
hline m1 $tail_pad [expr {$vbp_first - 0.98}] [expr {$vbp_last + 0.98}] 0.23
hline m2 $tail_pad 0 [expr {$vbp_first - 0.6}] 0.26
via via1 [expr {$vbp_first - 0.6}] $tail_pad

# N-WELL AND VDDA RAIL
rect nwell 0 $nwell_bottom $cell_width $cell_top
tap_strip nsd nsc $row_start $row_end $vdda_y
hline m1 $vdda_y 0 $cell_width 0.48

# COUPLING CAPACITOR
# Over the load channel, top plate (outp) out to the left through metal4, bottom plate (outn) down
# from its metal3 beside the contact. The top plate comes down on a metal3 island 1.34 um clear of
# the MIM (capm.11).
set cap_x $centre
set cap_y [expr {($outp_y + $outn_y) / 2}]
box values [grid [expr {$cap_x - 2.43}]] [grid [expr {$cap_y - 1.7}]] [grid [expr {$cap_x - 2.43}]] [grid [expr {$cap_y - 1.7}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 3 l 3 nx 1 ny 1
set island_x [expr {$cap_x - 3.87}]
rect m4 [expr {$island_x - 0.165}] [expr {$outn_y - 0.15}] [expr {$cap_x - 1.8}] [expr {$outn_y + 0.3}]
rect m3 [expr {$island_x - 0.2}] [expr {$outp_y - 0.2}] [expr {$island_x + 0.2}] [expr {$outn_y + 0.35}]
via via3 $island_x [expr {$outn_y + 0.1}]
via via2 $island_x $outp_y
via via2 [expr {$cap_x + 1.4}] $outn_y

# INPUTS
# Straight down from the top edge in metal3 to the gate channel, either side of the tail riser
set inp_x [expr {$centre - 0.7}]
set inn_x [expr {$centre + 0.7}]
vline m3 $inp_x $inp_y $cell_top 0.3
vline m3 $inn_x $inn_y $cell_top 0.3
via via2 $inp_x $inp_y
via via2 $inn_x $inn_y

draw_vias

# PORTS
port_label 1 inp m3 [expr {$inp_x - 0.15}] [expr {$cell_top - 0.4}] [expr {$inp_x + 0.15}] $cell_top
port_label 2 inn m3 [expr {$inn_x - 0.15}] [expr {$cell_top - 0.4}] [expr {$inn_x + 0.15}] $cell_top
port_label 3 outp m2 [expr {$cell_width - 0.4}] [expr {$outp_y - 0.13}] $cell_width [expr {$outp_y + 0.13}]
port_label 4 outn m2 [expr {$cell_width - 0.4}] [expr {$outn_y - 0.13}] $cell_width [expr {$outn_y + 0.13}]
port_label 5 vbp m2 0 [expr {$tail_pad - 0.13}] 0.4 [expr {$tail_pad + 0.13}]
port_label 6 vdda m1 0 [expr {$vdda_y - 0.24}] 0.4 [expr {$vdda_y + 0.24}]
port_label 7 vss m1 0 [expr {$vss_y - 0.24}] 0.4 [expr {$vss_y + 0.24}]

write_cell preamp

} message]} {
    puts stderr "preamp.tcl: $message"
    exit 1
}
quit -noprompt
