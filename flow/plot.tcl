# Run as: xvfb-run -a openroad -exit -no_init flow/plot.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
set raw $root/build/flow/sar_logic_routed_raw.png

# VIEW
# save_image draws nothing in a session started with -gui before its window is up, so the
# batch session below opens the window itself and runs this part of the file inside it.
if {[info exists ::plot_view]} {
  gui::clear_highlights -1
  gui::clear_selections
  gui::fit
  gui::set_display_controls "*" visible false
  gui::set_display_controls "Layers/*" visible true
  gui::set_display_controls "Nets/*" visible true
  gui::set_display_controls "Instances/*" visible true
  gui::set_display_controls "Instances/Physical/Fill cell" visible false
  gui::set_display_controls "Shape Types/*" visible true
  gui::set_display_controls "Misc/Instances/Pins" visible true
  gui::set_display_controls "Misc/Detailed view" visible true
  gui::set_display_controls "Misc/Scale bar" visible true
  save_image -width 1000 $raw
  return
}

proc fail {message} {
  puts stderr "plot: $message"
  exit 1
}

set odb $root/build/flow/results/sky130hd/sar_logic/base/6_final.odb
set image $root/doc/sar_logic_routed.png
if {![file isfile $odb]} {
  fail "no routed design at $odb, run the flow first"
}
read_db $odb

file delete $raw
set ::plot_view 1
gui::show "source [file normalize [info script]]" false
if {![file isfile $raw]} {
  fail "the GUI wrote no image"
}

# A 64-colour palette keeps the committed file small
if {[catch {exec convert $raw -resize 640x -colors 64 $image} message]} {
  fail $message
}
