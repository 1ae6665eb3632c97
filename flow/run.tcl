set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow
set log $work/flow.log

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# TOOLS
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on PATH"
  }
}
if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
}

# FLOW
# The work tree is rebuilt from nothing, so no stage is taken from an older run
file delete -force $work
file mkdir $work
cd $work
set start [clock seconds]
set status [catch {
  exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
    NUM_CORES=2 >& $log
}]
cd $root
if {$status} {
  set channel [open $log]
  set lines [split [string trimright [read $channel]] \n]
  close $channel
  puts [join [lrange $lines end-40 end] \n]
  fail "the flow stopped, see $log"
}
puts "flow finished in [expr {[clock seconds] - $start}] s"

# SLACK
if {[catch {exec openroad -exit -no_init $root/flow/slack.tcl 2>@1} output]} {
  puts $output
  fail "flow/slack.tcl failed"
}
puts $output
