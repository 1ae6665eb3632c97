if {$argc != 3} {
  error "usage: yosys -c scripts/synth.tcl -- RTL NETLIST.v NETLIST.spice"
}
lassign $argv rtl verilog spice
set top sar_logic

if {![info exists ::env(PDK_ROOT)]} {
  set ::env(PDK_ROOT) /opt/pdk
}
# abc keeps its scratch files under TMPDIR
if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
  set ::env(TMPDIR) /tmp
}
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $library/spice/sky130_fd_sc_hd.spice
set tie sky130_fd_sc_hd__conb_1
set rails {VPWR vddd VPB vddd VGND vss VNB vss}

foreach path [list $liberty $kit_spice $rtl] {
  if {![file isfile $path] || ![file readable $path]} {
    error "synth: cannot read $path"
  }
}
file delete $verilog $spice $verilog.part $spice.part
set work [file dirname $verilog]
file mkdir $work [file dirname $spice]

proc slurp {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Names of the selected objects, without the module
proc selected {pattern} {
  set listing [file join $::work selection.txt]
  yosys select -write $listing $pattern
  set names {}
  foreach line [split [string trim [slurp $listing]] \n] {
    lappend names [lindex [split $line /] end]
  }
  file delete $listing
  return $names
}

# Port list of the top module as {direction {bit ...}}, buses left index first
proc port_bits {} {
  set listing [file join $::work ports.txt]
  yosys tee -q -o $listing portlist $::top
  set ports {}
  foreach line [split [slurp $listing] \n] {
    if {![regexp {^(input|output|inout) \[(\d+):(\d+)\] (\S+)$} $line -> direction left right name]} {
      continue
    }
    if {$left == 0 && $right == 0} {
      lappend ports $direction [list $name]
      continue
    }
    set step [expr {$left > $right ? -1 : 1}]
    set bits {}
    for {set index $left} {$index != $right + $step} {incr index $step} {
      lappend bits $name$index
    }
    lappend ports $direction $bits
  }
  file delete $listing
  if {[llength $ports] == 0} {
    error "synth: $::top has no ports"
  }
  return $ports
}

# Pin order of each kit cell, from its .subckt line
proc kit_pins {path cells} {
  regsub -all {\n[ \t]*\+} [slurp $path] " " text
  set pins [dict create]
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest] && $cell in $cells} {
      set order {}
      foreach word [regexp -all -inline {\S+} $rest] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
          break
        }
        lappend order $word
      }
      dict set pins $cell $order
    }
  }
  foreach cell $cells {
    if {![dict exists $pins $cell]} {
      error "synth: $cell has no .subckt line in $path"
    }
  }
  return $pins
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang $rtl --top $top

# MAP
yosys synth -top $top -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell $tie HI -locell $tie LO

# NAMES
# Internal buses are split here, so the gate netlist and the SPICE netlist use the same net names
yosys splitnets -format {}
yosys opt_clean
yosys rename -enumerate

# CHECK AND WRITE
# Both netlists are written under temporary names and renamed at the end, so a failed run
# leaves neither behind.
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $verilog.part

# SPICE VIEW
# write_spice lists a cell's nodes in the port order of the module that defines the cell, so the
# Liberty views are replaced by blackboxes declared in the pin order of the kit's .subckt lines.
set cells [lsort -unique [regexp -all -inline -line {^\s*sky130_fd_sc_hd__\w+(?=\s)} [slurp $verilog.part]]]
set cells [lmap cell $cells {string trim $cell}]
set pins [kit_pins $kit_spice $cells]
set blackboxes [file join $work kit_cells.v]
set channel [open $blackboxes w]
dict for {cell order} $pins {
  puts $channel "module $cell ([join $order {, }]);\n  inout [join $order {, }];\nendmodule"
}
close $channel
yosys read_verilog -lib -overwrite $blackboxes
file delete $blackboxes

# Port bits follow the RTL, buses left index first. splitnets lists a bus's bits from index 0,
# so every output is taken out of the port list and appended again in order.
set ports [port_bits]
yosys splitnets -ports -format {}
yosys cd $top
set seen_output 0
foreach {direction bits} $ports {
  if {$direction ne "output"} {
    if {$seen_output} {
      error "synth: port [lindex $bits 0] must come before the outputs"
    }
    continue
  }
  set seen_output 1
  foreach bit $bits {
    yosys delete -port w:$bit
    yosys rename -output $bit ${bit}_moved
    yosys rename ${bit}_moved $bit
  }
}

# SUPPLIES
yosys add -inout vddd 1
yosys add -inout vss 1
dict for {cell order} $pins {
  foreach instance [selected t:$cell] {
    foreach pin $order {
      if {[dict exists $rails $pin]} {
        yosys connect -port $instance $pin [dict get $rails $pin]
      }
    }
  }
}
yosys cd

# WRITE SPICE
# Without the top attribute write_spice puts the module in a .subckt. A tie cell's spare output
# comes out as a node of its own (_NC0 and so on), which the cell's resistor holds at its rail.
yosys setattr -mod -unset top $top
yosys write_spice -neg vss -pos vddd $spice.part
file rename -force $verilog.part $verilog
file rename -force $spice.part $spice
