#!/usr/bin/env tclsh

proc fail {message} {
  puts stderr "reset_test: $message"
  exit 1
}

if {$argc > 1} {
  fail "usage: tclsh scripts/reset_test.tcl ?DESIGN.v?"
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc == 1} {
  set design [file normalize [lindex $argv 0]]
} else {
  set design [file join $root build/logic/sar_logic.v]
}
if {[info exists env(PDK_ROOT)]} {
  set pdk $env(PDK_ROOT)
} else {
  set pdk /opt/pdk
}
set models $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set bench [file join $root tb/reset_tb.sv]

# Kit models first, so the gate netlist, which has no timescale, takes theirs
set sources [list $models/primitives.v $models/sky130_fd_sc_hd.v $design $bench]
foreach path $sources {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
}
foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not installed"
  }
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set folder $env(SIGNOFF_DIR)
  set scratch 0
} else {
  set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
  set folder [file join $base reset_test_[pid]_[clock clicks]]
  set scratch 1
}
file mkdir $folder

proc finish {code} {
  if {$::scratch} {
    file delete -force $::folder
  }
  exit $code
}

# Runs a tool, keeps its output in the run folder and returns it
proc run {log args} {
  set status [catch {exec {*}$args 2>@1} output]
  set channel [open [file join $::folder $log] w]
  puts $channel $output
  close $channel
  if {$status} {
    puts stderr $output
    puts stderr "reset_test: [lindex $args 0] failed, see $log"
    finish 1
  }
  return $output
}

# COMPILE AND SIMULATE
# FUNCTIONAL selects the kit's models without timing checks, whose flip-flops start unknown.
# iverilog only warns about a port of the wrong width, so any warning fails the run.
set program [file join $folder reset_tb.vvp]
set compiled [run compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s reset_tb -o $program {*}$sources]
if {[regexp -nocase -line {^.*warning.*$} $compiled line]} {
  puts stderr $compiled
  puts stderr "reset_test: iverilog warned: $line"
  finish 1
}
set output [run simulate.log vvp -n $program]

# FIGURE
set figures [regexp -all -inline -line {^unknown_outputs = \d+$} $output]
if {[llength $figures] != 1} {
  puts stderr $output
  puts stderr "reset_test: expected one line 'unknown_outputs = N', found [llength $figures]"
  finish 1
}
puts [lindex $figures 0]
finish 0
