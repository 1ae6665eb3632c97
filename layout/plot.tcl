# Plots one drawn cell to CELL.pnm. With PX_PER_UM set, the width in pixels follows the cell's
# width, so that cells plotted side by side share one scale; otherwise the plot is 900 pixels wide.
set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
expand
set pixels 900
if {[info exists env(PX_PER_UM)]} {
    lassign [box values] llx lly urx ury
    set pixels [expr {round(($urx - $llx) / 200.0 * $env(PX_PER_UM))}]
}
plot pnm $cell.pnm $pixels
quit -noprompt
