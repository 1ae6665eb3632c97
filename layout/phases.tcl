if {[catch {

cellname rename (UNNAMED) phases
edit
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# ROW
# One row of gate columns between a vss rail at y = 0 and a vdda rail above. Every nfet ends
# at n_top with its gate contact above, every pfet starts at p_bottom with its gate contact
# below. The band between carries the gate lines, the drain straps and two levels: the gate
# inputs with the trk_b track in metal2 over them, and the port risers with the cnv_delay2
# track in metal3 over them.
set n_top 1.87                         ;# 0.61 um above the rail for the 1.26 um nfets
set input_y [expr {$n_top + 0.33}]
set riser_y [expr {$n_top + 0.83}]
set p_bottom [expr {$riser_y + 0.34}]
set vdda_y [expr {$p_bottom + 2.52 + 0.59}]
set cell_right 22.05
set cell_top [expr {$vdda_y + 0.385}]

# A kit MOSFET with its diffusion centred on x between y1 and y2, gate contact towards the band
# in li only. Below or above the diffusion the generator's cell reaches 0.13 um further
# (poly end) for an nfet and 0.31 um (n-well) for a pfet.
proc device {name model w l x y1 y2} {
    set pfet [string match p* $model]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc [expr {!$pfet}] botc $pfet viagate 0
    select cell $name
    lassign [box values] llx lly urx ury
    set left [expr {[grid $x] - ($urx - $llx) / 2}]
    if {$pfet} {
        set bottom [expr {[grid [expr {$y2 + 0.31}]] - ($ury - $lly)}]
    } else {
        set bottom [grid [expr {$y1 - 0.13}]]
    }
    move to $left $bottom
    select clear
}

# COLUMNS
# Left to right: column, nfet, width, pfet, width, length, x. The smp, smp_b and cnv drivers
# are each split into two parallel columns to keep the row low.
set columns {
    clock1      MNclock1      0.42 MPclock1      0.84 0.15  1.10
    clock2      MNclock2      0.64 MPclock2      1.28 0.15  2.10
    lclk        MNlclk        1.26 MPlclk        2.52 0.15  3.10
    trk         MNtrk         0.42 MPtrk         0.84 0.15  4.10
    nand_trk    MNcnv_trk     0.84 MPcnv_trk     0.84 0.15  5.10
    nand_late   MNcnv_late    0.84 MPcnv_late    0.84 0.15  6.10
    cnv_1       MNcnv_1       0.84 MPcnv_1       1.68 0.15  7.10
    cnv_2       MNcnv_2       0.84 MPcnv_2       1.68 0.15  8.10
    nor_cnv     MNrst_cnv     0.42 MPrst_cnv     1.68 0.15  9.10
    nor_trk     MNrst_trk     0.42 MPrst_trk     1.68 0.15 10.10
    delay1      MNdelay1      0.42 MPdelay1      0.42 0.6  11.325
    delay2      MNdelay2      0.42 MPdelay2      0.42 0.6  12.775
    smp_pre     MNsmp_pre     0.64 MPsmp_pre     1.28 0.15 14.00
    smp_1       MNsmp_1       0.84 MPsmp_1       1.68 0.15 15.00
    smp_2       MNsmp_2       0.84 MPsmp_2       1.68 0.15 16.00
    smp_b_1     MNsmp_b_1     1.26 MPsmp_b_1     2.52 0.15 17.00
    smp_b_2     MNsmp_b_2     1.26 MPsmp_b_2     2.52 0.15 18.00
    cnv_delay1  MNcnv_delay1  0.42 MPcnv_delay1  0.42 1.2  19.525
    cnv_delay2  MNcnv_delay2  0.42 MPcnv_delay2  0.84 0.15 21.05
}

foreach {column nfet n_width pfet p_width length x} $columns {
    device $nfet nfet_01v8 $n_width $length $x [expr {$n_top - $n_width}] $n_top
    device $pfet pfet_01v8 $p_width $length $x $p_bottom [expr {$p_bottom + $p_width}]
    set column_x($column) $x
    set n_bottom($column) [expr {$n_top - $n_width}]
    set p_top($column) [expr {$p_bottom + $p_width}]
    set strip_offset($column) [expr {$length / 2 + 0.145}]

    # gate line in li from pad to pad
    vline li $x [expr {$n_top + 0.19}] [expr {$p_bottom - 0.235}] 0.17
}

proc left {column} { return [expr {$::column_x($column) - $::strip_offset($column)}] }
proc right {column} { return [expr {$::column_x($column) + $::strip_offset($column)}] }

# left strip of a column to both rails
proc sources {column {rails {vss vdda}}} {
    if {"vss" in $rails} {
        vline m1 [left $column] 0 [expr {$::n_bottom($column) + 0.1}] 0.23
    }
    if {"vdda" in $rails} {
        vline m1 [left $column] [expr {$::p_top($column) - 0.1}] $::vdda_y 0.23
    }
}

# right strips of a column joined through the band
proc drain {column} {
    vline m1 [right $column] [expr {$::n_top - 0.1}] [expr {$::p_bottom + 0.1}] 0.23
}

# gate contact left of the gate line, clear of the column's own drain strap
proc gate_contact {column y} {
    set x $::column_x($column)
    rect li [expr {$x - 0.285}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via mcon [expr {$x - 0.2}] $y
}

proc gate_x {column} { return [expr {$::column_x($column) - 0.2}] }

# drain of one column to the gate contact of the next at the input level
proc link {from to} {
    hwire m1 $::input_y [right $from] [gate_x $to] 0.23
    gate_contact $to $::input_y
}

# INVERTERS
foreach column {clock1 clock2 lclk trk cnv_1 cnv_2 delay1 delay2 smp_pre smp_1 smp_2 smp_b_1 smp_b_2 cnv_delay1 cnv_delay2} {
    sources $column
    drain $column
}

# split drivers: gates joined in li at the nfet pads, drains at the input level
foreach {first second} {cnv_1 cnv_2 smp_1 smp_2 smp_b_1 smp_b_2} {
    rect li $column_x($first) [expr {$n_top + 0.19}] $column_x($second) [expr {$n_top + 0.36}]
    hwire m1 $input_y [right $first] [right $second] 0.23
}

# CNV_B
# nand of trk_b and cnv_delay2: pfets in parallel, nfets stacked with the late input next to
# the output. The trk_b pfet's drain drops to the input level and crosses to the output strap.
sources nand_trk
sources nand_late vdda
drain nand_late
rect m1 [expr {[right nand_trk] - 0.115}] [expr {$n_top - 0.3}] [expr {[left nand_late] + 0.115}] $n_top
vline m1 [right nand_trk] [expr {$input_y - 0.115}] [expr {$p_bottom + 0.1}] 0.23
hwire m1 $input_y [right nand_trk] [right nand_late] 0.23

# RST_TOP
# nor of cnv and trk_b: pfets stacked, nfets in parallel. The cnv nfet's drain rises to the
# riser level and crosses to the output strap.
sources nor_cnv
sources nor_trk vss
drain nor_trk
rect m1 [expr {[right nor_cnv] - 0.115}] $p_bottom [expr {[left nor_trk] + 0.115}] [expr {$p_bottom + 0.3}]
vline m1 [right nor_cnv] [expr {$n_top - 0.1}] $riser_y 0.23
hwire m1 $riser_y [right nor_cnv] [right nor_trk] 0.23

# CHAIN
link clock1 clock2
link clock2 lclk
link trk nand_trk
link nand_late cnv_1
link cnv_2 nor_cnv
link nor_trk delay1
link delay1 delay2
link delay2 smp_pre
link smp_pre smp_1
link smp_2 smp_b_1
link smp_b_2 cnv_delay1
link cnv_delay1 cnv_delay2

# trk_b from its inverter over the nand and cnv columns to the nor
hwire m2 $input_y [right trk] [gate_x nor_trk] 0.26
via via1 [right trk] $input_y
gate_contact nor_trk $input_y
via via1 [gate_x nor_trk] $input_y

# cnv_delay2 back to the nand's late input
hwire m3 $riser_y [gate_x nand_late] [right cnv_delay2] 0.3
foreach x [list [gate_x nand_late] [right cnv_delay2]] {
    via via1_tall $x $riser_y
    via via2 $x $riser_y
}
gate_contact nand_late $riser_y

# RAILS
set rail_left 0
tap_strip psd psc [expr {$rail_left + 0.25}] [expr {$cell_right - 0.25}] 0
hwire m1 0 [expr {$rail_left + 0.24}] [expr {$cell_right - 0.24}] 0.48
tap_strip nsd nsc [expr {$rail_left + 0.25}] [expr {$cell_right - 0.25}] $vdda_y
hwire m1 $vdda_y [expr {$rail_left + 0.24}] [expr {$cell_right - 0.24}] 0.48
rect nwell $rail_left [expr {$p_bottom - 0.55}] $cell_right $cell_top

# PORTS
# Every port leaves the top edge in metal2: the outputs from their drain straps, the inputs
# from a gate contact at the riser level, vss from its rail up the left edge.
proc riser {x} {
    via via1_tall $x $::riser_y
    vline m2 $x $::riser_y $::cell_top 0.26
}
gate_contact clock1 $riser_y
riser [gate_x clock1]
gate_contact trk $riser_y
riser [gate_x trk]
foreach column {lclk cnv_2 nor_trk smp_2 smp_b_2} {
    riser [right $column]
}
set vss_x 0.4
set vdda_x 21.7
via via1_tall $vss_x 0
vline m2 $vss_x 0 $cell_top 0.4
via via1_tall $vdda_x $vdda_y
vline m2 $vdda_x $vdda_y $cell_top 0.4

draw_vias

proc port_label {index net x width} {
    set half [expr {$width / 2.0}]
    box values [grid [expr {$x - $half}]] [grid [expr {$::cell_top - 0.3}]] \
        [grid [expr {$x + $half}]] [grid $::cell_top]
    label $net c m2
    port make $index
}

port_label 1 clk [gate_x clock1] 0.26
port_label 2 trk [gate_x trk] 0.26
port_label 3 rst_top [right nor_trk] 0.26
port_label 4 smp [right smp_2] 0.26
port_label 5 smp_b [right smp_b_2] 0.26
port_label 6 cnv [right cnv_2] 0.26
port_label 7 lclk [right lclk] 0.26
port_label 8 vdda $vdda_x 0.4
port_label 9 vss $vss_x 0.4

write_cell phases

} message]} {
    puts stderr "phases.tcl: $message"
    exit 1
}
quit -noprompt
