if {[catch {

cellname rename (UNNAMED) bias
edit
snap internal

source [file join [file dirname [info script]] primitives.tcl]

# DEVICES
# A device is placed by the left edge of its diffusion and by the edge that faces its gate
# contacts: n is an nfet with gates above its diffusion top, p a pfet with gates below its
# diffusion bottom, q a pfet with gates above its diffusion top, placed by its bottom.
proc device {name model w l x side edge} {
    set pitch [expr {$l + 0.29}]
    switch $side {
        n {
            set bottom [expr {$edge - $w}]
            set origin_y [expr {$bottom - 0.13}]
            set origin_x $x
            set topc 1
            set pad_y [expr {$edge + 0.275}]
        }
        p {
            set bottom $edge
            set origin_y [expr {$bottom - 0.5}]
            set origin_x [expr {$x - 0.18}]
            set topc 0
            set pad_y [expr {$bottom - 0.32}]
        }
        q {
            set bottom $edge
            set origin_y [expr {$bottom - 0.31}]
            set origin_x [expr {$x - 0.18}]
            set topc 1
            set pad_y [expr {$bottom + $w + 0.32}]
        }
    }
    box values [grid $origin_x] [grid $origin_y] [grid $origin_x] [grid $origin_y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc $topc botc [expr {1 - $topc}]
    select cell $name
    lassign [box values] llx lly urx ury
    set drawn [expr {($urx - $llx) / 200.0}]
    set expected [expr {$pitch + 0.29 + ($side eq "n" ? 0.0 : 0.36)}]
    if {abs($drawn - $expected) > 0.006} {
        error "$name drawn $drawn um wide, expected $expected"
    }
    select clear
    set ::dev($name) [dict create source [expr {$x + 0.145}] drain [expr {$x + 0.145 + $pitch}] \
        gate [expr {$x + 0.145 + $pitch / 2.0}] bottom $bottom top [expr {$bottom + $w}] pad_y $pad_y \
        pad_half [expr {$l > 0.5 ? 0.48 : 0.155}]]
}

proc get {name key} { return [dict get $::dev($name) $key] }

# A resistor lying along x, its body from x to x plus its length, centred on y
proc resistor {name l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
    select cell $name
    rotate 90
    lassign [box values] llx lly urx ury
    if {$urx - $llx != [grid [expr {$l + 4.16}]] || $ury - $lly != [grid 0.35]} {
        error "$name lies [expr {($urx - $llx) / 200.0}] by [expr {($ury - $lly) / 200.0}] um"
    }
    move to [grid $x] [grid [expr {$y - 0.175}]]
    select clear
}

# ROWS
# Heights, bottom up: the two degeneration resistors, the vss rail, the nfet row, the pfet
# row under its vdda rail, and the two start-up trickle devices.
set r1_y 0.175
set r2_y 1.005
set vss_y 2.4
set n_edge 5.0          ;# nfet diffusion tops
set p_edge 6.9          ;# mirror pfet diffusion bottoms
set vdda_y 11.6
set trickle1_edge 12.3
set trickle2_edge 13.6
set nwell_bottom 5.8
set nwell_top 14.7
set left -0.4
set right 22.4

# metal2 tracks over the nfet row
set degen_y 3.5
set vbp_y 4.3
set kick_y 4.79

# Mirror units of one size and orientation, source on the left: the four degenerated nfets
# around the diode unit, and the two pfets above the diode and its neighbour.
foreach {name x} {MN2 0.8 MN3 3.8 MN1 6.8 MN4 9.8 MN5 12.8} {
    device $name nfet_01v8 2 2 $x n $n_edge
}
device MS3 nfet_01v8 0.42 1 15.8 n $n_edge
device MS4 nfet_01v8 0.42 0.5 17.8 n $n_edge
device MP1 pfet_01v8_lvt 4 2 6.8 p $p_edge
device MP2 pfet_01v8_lvt 4 2 9.8 p $p_edge

# The trickle pair runs the width of the cell: MS1 from vdda on the right to weak on the
# left, and MS2 from weak on the left to kick on the right.
device MS1 pfet_01v8 0.42 20 0.3 q $trickle1_edge
device MS2 pfet_01v8 0.42 20 0.3 q $trickle2_edge

# R2 ends on vss at the left, R1 on degen at the left, and rmid joins their right ends
set resistor_x 0.6
resistor R1 16.6 $resistor_x $r1_y
resistor R2 16.6 $resistor_x $r2_y
set head_left [expr {$resistor_x + 1.04}]
set head_right [expr {$resistor_x + 16.6 + 3.12}]

# RAILS
tap_strip psd psc 0.0 22.0 $vss_y
hline m1 $vss_y $left $right 0.48
tap_strip nsd nsc 0.0 22.0 $vdda_y
hline m1 $vdda_y $left $right 0.48
rect nwell $left $nwell_bottom $right $nwell_top

# VSS
foreach name {MN1 MS3 MS4} {
    vline m1 [get $name source] $vss_y [expr {[get $name top] - 0.1}] 0.26
}
rect m1 [expr {$head_left - 0.5}] [expr {$r2_y - 0.125}] [expr {$head_left + 0.5}] $vss_y

# DEGEN
hline m2 $degen_y [expr {min($head_left, [get MN2 source]) - 0.13}] [get MN5 source] 0.3
foreach name {MN2 MN3 MN4 MN5} {
    via via1_tall [get $name source] $degen_y
}
rect m1 [expr {$head_left - 0.5}] [expr {$r1_y - 0.125}] [expr {$head_left + 0.5}] [expr {$r1_y + 0.125}]
vline m2 $head_left $r1_y $degen_y 0.26
via via1_tall $head_left $r1_y

# RMID
vline m1 $head_right [expr {$r1_y - 0.125}] [expr {$r2_y + 0.125}] 0.26

# NGATE
# One bar over the gate contacts of the mirror nfets and MS3; the diode's drain rises into it
# and leaves in metal2 for the drain of MP1 above.
set ngate_y [get MN1 pad_y]
hline m1 $ngate_y [expr {[get MN2 gate] - 0.48}] [expr {[get MS3 gate] + 0.48}] 0.23
vline m1 [get MN1 drain] [expr {[get MN1 top] - 0.2}] [expr {$ngate_y + 0.115}] 0.26
via via1_wide [get MN1 drain] $ngate_y
vline m2 [get MN1 drain] $ngate_y [expr {[get MP1 bottom] + 0.4}] 0.26
via via1_tall [get MP1 drain] [expr {[get MP1 bottom] + 0.4}]

# VBP
# The mirror drains meet on a metal2 track, which rises at MN4 to the pfet gate bar. The bar
# carries vbp out to the preamplifier on the right edge.
hline m2 $vbp_y [get MN2 drain] [get MS4 drain] 0.3
foreach name {MN2 MN3 MN4 MN5 MS4} {
    via via1_tall [get $name drain] $vbp_y
}
vline m1 [get MS4 drain] [expr {$vbp_y - 0.16}] [expr {[get MS4 top] - 0.1}] 0.26
set vbp_bar [get MP1 pad_y]
hline m1 $vbp_bar [expr {[get MP1 gate] - 0.48}] $right 0.23
vline m2 [get MN4 drain] $vbp_y $vbp_bar 0.26
via via1_wide [get MN4 drain] $vbp_bar
vline m1 [get MP2 drain] [expr {$vbp_bar - 0.115}] [expr {[get MP2 bottom] + 0.2}] 0.26

# VDDA
foreach name {MP1 MP2} {
    vline m1 [get $name source] [expr {[get $name top] - 0.2}] $vdda_y 0.26
}
set trickle_right [expr {[get MS1 drain]}]
vline m1 $trickle_right $vdda_y [expr {[get MS1 top] - 0.1}] 0.26

# WEAK
# The gate contacts of the trickle pair run their whole length, so weak crosses in metal2
set ms1_middle [expr {([get MS1 bottom] + [get MS1 top]) / 2.0}]
set ms2_middle [expr {([get MS2 bottom] + [get MS2 top]) / 2.0}]
vline m2 [get MS1 source] $ms1_middle $ms2_middle 0.26
via via1_tall [get MS1 source] $ms1_middle
via via1_tall [get MS2 source] $ms2_middle

# TRICKLE GATES
# Both gates sit on vss, which reaches them in metal3 from the vss rail
set trickle_gate [get MS1 gate]
vline m1 $trickle_gate [get MS1 pad_y] [get MS2 pad_y] 0.3
via via1_wide $trickle_gate [get MS1 pad_y]
via via2 $trickle_gate [get MS1 pad_y]
vline m3 $trickle_gate $vss_y [get MS1 pad_y] 0.3
via via2 $trickle_gate $vss_y
via via1_tall $trickle_gate $vss_y

# KICK
# MS2's drain comes down the right side to MS3's drain and MS4's gate
set kick_x [expr {$trickle_right + 0.6}]
set ms2_kick_y $ms2_middle
hline m2 $ms2_kick_y [get MS2 drain] [expr {$kick_x + 0.13}] 0.26
via via1_wide [get MS2 drain] $ms2_kick_y
vline m2 $kick_x $kick_y $ms2_kick_y 0.26
hline m2 $kick_y [get MS3 drain] [expr {$kick_x + 0.13}] 0.26
via via1_tall [get MS3 drain] $kick_y
vline m2 [get MS4 gate] $kick_y [get MS4 pad_y] 0.26
via via1_wide [get MS4 gate] [get MS4 pad_y]

draw_vias

# PORTS
port_label 1 vbp m1 [expr {$right - 0.4}] [expr {$vbp_bar - 0.115}] $right [expr {$vbp_bar + 0.115}]
port_label 2 vdda m1 [expr {$right - 0.4}] [expr {$vdda_y - 0.24}] $right [expr {$vdda_y + 0.24}]
port_label 3 vss m1 [expr {$right - 0.4}] [expr {$vss_y - 0.24}] $right [expr {$vss_y + 0.24}]

write_cell bias

} message]} {
    puts stderr "bias.tcl: $message"
    exit 1
}
quit -noprompt
