package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases $root/tests/cases
if {![info exists env(PDK_ROOT)]} {
  set env(PDK_ROOT) /opt/pdk
}

# ROUTED PAIR
# One flip-flop between two ports, placed and routed, with a hand-written SPEF
set pair $root/build/flow_tests/pair
file delete -force $pair
file mkdir $pair
set env(PAIR_ODB) $pair/6_final.odb
if {[catch {exec openroad -exit -no_init $cases/flow_slack_pair_route.tcl >& $pair/route.log}]
    || ![file isfile $pair/6_final.odb]} {
  error "the test pair did not route, see $pair/route.log"
}
file copy -force $cases/flow_slack_pair.spef $pair/6_final.spef

# Runs flow/slack.tcl and returns {exit code, figures as a dict}
proc slack {sdc drc {results ""}} {
  global pair cases root
  if {$results eq ""} {
    set results $pair
  }
  set ::env(SLACK_RESULTS) $results
  set ::env(SLACK_SDC) $cases/$sdc
  set ::env(SLACK_DRC) $cases/$drc
  set code [catch {exec openroad -exit -no_init $root/flow/slack.tcl 2>@1} output]
  set figures {}
  foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
    dict set figures $name $value
  }
  return [list $code $figures]
}

proc near {value low high} {
  expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

# SETUP WORST
# 0.2 ns between the clock and the output's required time, less a clock to Q of about 0.8 ns at ss
test setup_worst {a late output makes the slow pair's n40C file and the fast pair's 100C file the worst} -body {
  lassign [slack flow_slack_setup.sdc flow_route_drc_three.rpt] code figures
  list $code \
    [near [dict get $figures slow_slack_ns] -0.8 -0.45] \
    [expr {[dict get $figures slow_slack_ns] == [dict get $figures ss_n40C_1v60_slack_ns]}] \
    [expr {[dict get $figures ss_n40C_1v60_slack_ns] < [dict get $figures ss_100C_1v60_slack_ns]}] \
    [near [dict get $figures fast_slack_ns] -0.2 0.0] \
    [expr {[dict get $figures fast_slack_ns] == [dict get $figures ff_100C_1v95_slack_ns]}] \
    [expr {[dict get $figures ff_100C_1v95_slack_ns] < [dict get $figures ff_n40C_1v95_slack_ns]}] \
    [dict get $figures violations]
} -result {0 1 1 1 1 1 1 3}

# HOLD WORST
# An output hold of 3 ns against a clock to Q of about 0.7 ns at ss and 0.25 ns at ff
test hold_worst {an output hold makes the slow pair's 100C file and the fast pair's n40C file the worst} -body {
  lassign [slack flow_slack_hold.sdc flow_route_drc_clean.rpt] code figures
  list $code \
    [near [dict get $figures slow_slack_ns] -2.6 -2.1] \
    [expr {[dict get $figures slow_slack_ns] == [dict get $figures ss_100C_1v60_slack_ns]}] \
    [expr {[dict get $figures ss_100C_1v60_slack_ns] < [dict get $figures ss_n40C_1v60_slack_ns]}] \
    [near [dict get $figures fast_slack_ns] -2.95 -2.6] \
    [expr {[dict get $figures fast_slack_ns] == [dict get $figures ff_n40C_1v95_slack_ns]}] \
    [expr {[dict get $figures ff_n40C_1v95_slack_ns] < [dict get $figures ff_100C_1v95_slack_ns]}] \
    [dict get $figures violations]
} -result {0 1 1 1 1 1 1 0}

# DERATE
# Every delay on the path to q is late, so 1.05 times the arrival without derate must come back
test derate {the setup slack at ss_n40C carries a late derate of exactly 1.05} -body {
  regexp -line {^plain = (\S+)$} [exec openroad -exit -no_init $cases/flow_slack_plain.tcl 2>@1] -> plain
  set arrival [expr {0.2 - $plain}]
  lassign [slack flow_slack_setup.sdc flow_route_drc_clean.rpt] code figures
  list $code [near [dict get $figures ss_n40C_1v60_slack_ns] \
    [expr {0.2 - 1.05 * $arrival - 0.002}] [expr {0.2 - 1.05 * $arrival + 0.002}]]
} -result {0 1}

# BAD INPUT
test garbled_drc {a line of the route report that is not understood stops the script} -body {
  lassign [slack flow_slack_setup.sdc flow_route_drc_garbled.rpt] code figures
  list $code [dict exists $figures violations] [dict exists $figures slow_slack_ns]
} -result {1 0 0}

# AREA
# A 30 by 30 um die holding one dfrtp_1 of 9.2 by 2.72 um
test area {the die and the cells of the routed pair} -body {
  lassign [slack flow_slack_setup.sdc flow_route_drc_clean.rpt] code figures
  list $code [dict get $figures die_area_um2] [dict get $figures cell_area_um2]
} -result {0 900.0 25.0}

test missing_drc {a missing route report stops the script} -body {
  lassign [slack flow_slack_setup.sdc flow_route_drc_none.rpt] code figures
  list $code [dict size $figures]
} -result {1 0}

test missing_spef {a result folder without the SPEF stops the script} -body {
  set bare $root/build/flow_tests/bare
  file delete -force $bare
  file mkdir $bare
  file copy $pair/6_final.odb $bare
  lassign [slack flow_slack_setup.sdc flow_route_drc_clean.rpt $bare] code figures
  list $code [dict size $figures]
} -result {1 0}

test garbled_sdc {an SDC that does not parse stops the script} -body {
  lassign [slack flow_slack_garbled.sdc flow_route_drc_clean.rpt] code figures
  list $code [dict exists $figures slow_slack_ns]
} -result {1 0}

test unclocked_sdc {an SDC without a clock leaves no constrained path and stops the script} -body {
  lassign [slack flow_slack_unclocked.sdc flow_route_drc_clean.rpt] code figures
  list $code [dict exists $figures slow_slack_ns]
} -result {1 0}

cleanupTests
