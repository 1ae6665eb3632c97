package require tcltest
namespace import ::tcltest::*

if {[info exists env(PDK_ROOT)]} {
  set pdk $env(PDK_ROOT)
} else {
  set pdk /opt/pdk
}
set kit $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set script scripts/gate_spice.tcl
set cases tests/cases

# Runs the writer and returns {exit code, stderr, output text}
proc convert {netlist kit} {
  set channel [file tempfile output gate_spice.spice]
  close $channel
  file delete $output
  set code [catch {exec [info nameofexecutable] $::script $netlist $kit $output} message]
  set text ""
  if {[file exists $output]} {
    set reader [open $output]
    set text [read $reader]
    close $reader
    file delete $output
  }
  return [list $code [string trim $message] $text]
}

proc expected {path} {
  set reader [open $path]
  set text [read $reader]
  close $reader
  return $text
}

# A failure must give exit 1, one line naming the problem and no output file
proc refused {result pattern} {
  lassign $result code message text
  return [list $code [llength [split $message \n]] [regexp $pattern $message] [string length $text]]
}

# KNOWN NETLIST

test gate_spice-1.1 {small netlist matches the hand-written SPICE} -body {
  lassign [convert $cases/gate_small.v $kit] code message text
  list $code $message [string equal $text [expected $cases/gate_small.spice]]
} -result {0 {} 1}

# REFUSED INPUTS

test gate_spice-2.1 {missing netlist} -body {
  refused [convert $cases/gate_absent.v $kit] {cannot read .*gate_absent\.v}
} -result {1 1 1 0}

test gate_spice-2.2 {missing kit netlist} -body {
  refused [convert $cases/gate_small.v $cases/absent_kit.spice] {cannot read .*absent_kit\.spice}
} -result {1 1 1 0}

test gate_spice-2.3 {garbled netlist} -body {
  refused [convert $cases/gate_garbled.v $kit] {gate_garbled\.v line 9: cannot parse}
} -result {1 1 1 0}

test gate_spice-2.4 {unknown cell} -body {
  refused [convert $cases/gate_unknown.v $kit] {cell 'sky130_fd_sc_hd__inv_9' is not in the kit}
} -result {1 1 1 0}

test gate_spice-2.5 {unconnected pin} -body {
  refused [convert $cases/gate_open.v $kit] {pin LO of '_1_' .* is unconnected}
} -result {1 1 1 0}

cleanupTests
