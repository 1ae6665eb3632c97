# Drawing primitives shared by the layout scripts (cdac, rstring, bias, preamp, latch and phases),
# which source this file inside their error catch. Coordinates are in um.

# um to Magic's internal 5 nm grid
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of the given width centred on x, from y1 to y2
proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A wire of the given width centred on y, from x1 to x2
proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A wire of the given width centred on y from the centre x1 to the centre x2, its ends reaching
# half the width beyond them
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# A port on metal that the drawing has already placed over the area: its label and its index
proc port_label {index net layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make $index
}

# A row of diffusion taps from x1 to x2 centred on y, contacted up to li and mcon
proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# Vias are queued and painted after all wires, because painting a metal over a contact can erase
# it. Each kind gives, for each layer it paints, the half width across x and the half height
# across y of that layer's rectangle around the via's centre.
#   mcon        li to metal1
#   via1        metal1 along y, metal2 along x, for a track that turns
#   via1_tall   metal1 and metal2 both along y
#   via1_wide   metal1 and metal2 both along x, on a gate contact whose ends lie along the row
#   via2, via3  metal2 to metal3, metal3 to metal4
array set via_shapes {
    mcon      {li 0.085 0.085  m1 0.145 0.145  mcon 0.085 0.085}
    via1      {m1 0.13 0.16  m2 0.16 0.13  via1 0.13 0.13}
    via1_tall {m1 0.13 0.16  m2 0.13 0.16  via1 0.13 0.13}
    via1_wide {m1 0.16 0.13  m2 0.16 0.13  via1 0.13 0.13}
    via2      {m2 0.14 0.185  m3 0.165 0.165  via2 0.14 0.14}
    via3      {m3 0.19 0.16  m4 0.165 0.165  via3 0.16 0.16}
}
set vias {}

proc via {kind x y} {
    if {![info exists ::via_shapes($kind)]} {
        error "no via kind $kind"
    }
    lappend ::vias [list $kind $x $y]
}

proc draw_vias {} {
    foreach item $::vias {
        lassign $item kind x y
        foreach {layer half_x half_y} $::via_shapes($kind) {
            rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
}

# Prints the top cell's size and writes NAME.gds and NAME.lef beside the script's working folder
proc write_cell {name} {
    select top cell
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) / 200.0}]
    set height [expr {($ury - $lly) / 200.0}]
    puts [format "%s %.2f x %.2f um, %.0f um2" $name $width $height [expr {$width * $height}]]
    gds write $name.gds
    lef write $name.lef
}
