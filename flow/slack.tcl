# Run as: openroad -exit -no_init flow/slack.tcl

set script [file normalize [info script]]
set root [file normalize [file join [file dirname $script] ..]]

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return [file normalize $::env($name)]
  }
  return $default
}

proc fail {message} {
  puts stderr "slack: $message"
  exit 1
}

proc readable {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  return $path
}

# INPUTS
# SLACK_RESULTS, SLACK_DRC, SLACK_SDC and SLACK_LIB_DIR replace the defaults, for the tests
set results [setting SLACK_RESULTS $root/build/flow/results/sky130hd/sar_logic/base]
set drc_report [setting SLACK_DRC $root/build/flow/reports/sky130hd/sar_logic/base/5_route_drc.rpt]
set sdc [setting SLACK_SDC $root/flow/constraint.sdc]
if {![info exists ::env(PDK_ROOT)]} {
  set ::env(PDK_ROOT) /opt/pdk
}
set lib_dir [setting SLACK_LIB_DIR $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib]

set corners {
  slow {ss_n40C_1v60 ss_100C_1v60}
  fast {ff_100C_1v95 ff_n40C_1v95}
}

# The flow writes one SPEF, extracted by OpenRCX at nominal RC, and it serves every Liberty file
proc load_timing {liberty} {
  global results sdc
  read_liberty [readable $liberty]
  read_db [readable $results/6_final.odb]
  read_spef [readable $results/6_final.spef]

  # Read with the tree built, so the port delays count from the registers' mean clock arrival
  set ::clock_tree_built 1
  read_sdc [readable $sdc]
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
}

proc worst {side} {
  set slack [sta::worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "no constrained path for the [expr {$side eq "max" ? "setup" : "hold"}] check"
  }
  return $slack
}

# Routing violations left by the detailed router, one "violation type:" block each
proc route_violations {report} {
  set channel [open [readable $report]]
  set lines [split [read $channel] \n]
  close $channel
  set count 0
  foreach line $lines {
    if {[string trim $line] eq ""} {
      continue
    } elseif {[regexp {^violation type: \S} $line]} {
      incr count
    } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
      fail "unparsed line in $report: $line"
    }
  }
  return $count
}

# ONE LIBERTY
# OpenSTA cannot unload a library, so each file is timed by a child session that
# prints its own setup and hold slack.
if {[info exists ::env(SLACK_LIBERTY)]} {
  if {[catch {
    load_timing $::env(SLACK_LIBERTY)
    set setup [worst max]
    set hold [worst min]
  } message]} {
    fail $message
  }
  puts [format "setup_ns = %.4f" $setup]
  puts [format "hold_ns = %.4f" $hold]
  exit 0
}

# CHECK INPUTS
foreach path [list $results/6_final.odb $results/6_final.spef $sdc] {
  readable $path
}
set drc [route_violations $drc_report]
set openroad [auto_execok openroad]
if {$openroad eq ""} {
  fail "openroad is not on PATH"
}

# EVERY LIBERTY
set figures {}
foreach {corner names} $corners {
  foreach name $names {
    set ::env(SLACK_LIBERTY) $lib_dir/sky130_fd_sc_hd__$name.lib
    if {[catch {exec {*}$openroad -exit -no_init $script 2>@1} output]} {
      puts $output
      fail "timing at $name failed"
    }
    if {![regexp -line {^setup_ns = (\S+)$} $output -> setup]
        || ![regexp -line {^hold_ns = (\S+)$} $output -> hold]
        || ![string is double -strict $setup] || ![string is double -strict $hold]} {
      puts $output
      fail "no setup and hold slack at $name"
    }
    set slack [expr {min($setup, $hold)}]
    puts [format "%s_slack_ns = %.4f" $name $slack]
    dict lappend figures $corner $slack
  }
}
unset ::env(SLACK_LIBERTY)

# ANTENNAS AND AREA
if {[catch {
  read_db $results/6_final.odb
  set antennas [check_antennas]
} message]} {
  fail "antenna check failed: $message"
}
if {![string is integer -strict $antennas]} {
  fail "antenna check returned $antennas"
}
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set die_area [expr {[$die dx] * [$die dy] / $micron / $micron}]
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
if {$die_area <= 0 || $cell_area <= 0} {
  fail "no die or no cells in $results/6_final.odb"
}

puts [format "slow_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict get $figures slow]]]
puts [format "fast_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict get $figures fast]]]
puts "violations = [expr {$drc + $antennas}]"
puts [format "die_area_um2 = %.1f" $die_area]
puts [format "cell_area_um2 = %.1f" $cell_area]
