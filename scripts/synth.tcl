if {![info exists ::env(PDK_ROOT)]} {
  set ::env(PDK_ROOT) /opt/pdk
}
# abc keeps its scratch files under TMPDIR
if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
  set ::env(TMPDIR) /tmp
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set tie sky130_fd_sc_hd__conb_1
if {![file readable $liberty]} {
  error "synth: cannot read Liberty $liberty"
}
file mkdir build/logic

# Names of the selected objects, as a Tcl list
proc selected {pattern} {
  set listing build/logic/selection.txt
  yosys select -write $listing $pattern
  set channel [open $listing]
  set names [string trim [read $channel]]
  close $channel
  file delete $listing
  return [split $names \n]
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_logic.sv --top sar_logic

# MAP
yosys synth -top sar_logic -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# TIE CELLS
# conb_1 has a HI and a LO output. Give the unused one a wire of its own,
# because the SPICE netlist must connect every pin of the kit's subcircuit.
yosys hilomap -singleton -hicell $tie HI
yosys rename -enumerate -pattern tie_high% t:$tie
yosys hilomap -singleton -locell $tie LO
yosys rename -enumerate -pattern tie_low% t:$tie n:tie_high* %d
foreach cell [selected t:$tie] {
  set name [lindex [split $cell /] end]
  if {[string match tie_high* $name]} {
    set spare LO
  } else {
    set spare HI
  }
  yosys add -wire ${name}_spare 1
  yosys connect -port $name $spare ${name}_spare
}

# CHECK AND WRITE
yosys opt_clean
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr build/logic/sar_logic.v
