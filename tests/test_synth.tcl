package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists env(PDK_ROOT)]} {
  set pdk $env(PDK_ROOT)
} else {
  set pdk /opt/pdk
}
set kit $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set scratch [makeDirectory gate_spice]
set rails {VPWR vddd VPB vddd VGND vss VNB vss}

proc slurp {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Runs synthesis into a folder and returns {exit code, message, netlists left behind}
proc synthesise {rtl folder} {
  file mkdir $folder
  set verilog $folder/sar_logic.v
  set spice $folder/sar_logic.spice
  set code [catch {
    exec yosys -q -l $folder/synth.log -c scripts/synth.tcl -- $rtl $verilog $spice
  } message]
  set left {}
  foreach path [list $verilog $spice] {
    if {[file exists $path]} {
      lappend left [file tail $path]
    }
  }
  return [list $code $message $left]
}

# SPICE lines with continuations joined, comments and blank lines dropped
proc spice_lines {text} {
  regsub -all {\n\+} $text " " text
  set lines {}
  foreach line [split $text \n] {
    if {[regexp {^\s*(\*|$)} $line]} {
      continue
    }
    lappend lines [regexp -all -inline {\S+} $line]
  }
  return $lines
}

proc kit_pins {path} {
  set pins [dict create]
  foreach words [spice_lines [slurp $path]] {
    if {[string equal -nocase [lindex $words 0] .subckt]} {
      dict set pins [lindex $words 1] [lrange $words 2 end]
    }
  }
  return $pins
}

# Every instance of the SPICE netlist as "cell pin=node ...", pins named from the kit's order
proc spice_instances {text pins} {
  set instances {}
  foreach words [spice_lines $text] {
    set first [string tolower [lindex $words 0]]
    if {$first in {.subckt .ends}} {
      continue
    }
    set cell [lindex $words end]
    set nodes [lrange $words 1 end-1]
    if {![string match x* $first] || ![dict exists $pins $cell]} {
      error "not an instance of a kit cell: $words"
    }
    set order [dict get $pins $cell]
    if {[llength $order] != [llength $nodes]} {
      error "[lindex $words 0] has [llength $nodes] nodes for the [llength $order] pins of $cell"
    }
    set connections {}
    foreach pin $order node $nodes {
      if {[regexp {^_NC\d+$} $node]} {
        set node open
      }
      lappend connections $pin=$node
    }
    lappend instances [list $cell {*}[lsort $connections]]
  }
  return [lsort $instances]
}

# The same from Yosys's gate netlist, where a bus bit sel[7] is the SPICE node sel7
proc verilog_instances {text pins} {
  global rails
  set instances {}
  set blocks [regexp -all -inline {\n\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text]
  foreach {whole cell name body} $blocks {
    set connected [dict create]
    foreach {whole pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
      if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?$} $net -> base index]} {
        error "$name: pin $pin carries '$net'"
      }
      dict set connected $pin $base$index
    }
    set connections {}
    foreach pin [dict get $pins $cell] {
      if {[dict exists $rails $pin]} {
        lappend connections $pin=[dict get $rails $pin]
      } elseif {[dict exists $connected $pin]} {
        lappend connections $pin=[dict get $connected $pin]
      } else {
        lappend connections $pin=open
      }
    }
    lappend instances [list $cell {*}[lsort $connections]]
  }
  return [lsort $instances]
}

set pins [kit_pins $kit]
set real [synthesise rtl/sar_logic.sv $scratch/real]
set spice_text [slurp $scratch/real/sar_logic.spice]
set verilog_text [slurp $scratch/real/sar_logic.v]

# REAL REGISTER

test synth-1.1 {synthesis of the register writes both netlists} -body {
  lassign $real code message left
  list $code $left
} -result {0 {sar_logic.v sar_logic.spice}}

test synth-1.2 {the .subckt line has the ports that netlist/datsplice.spice connects} -body {
  set instance {}
  foreach words [spice_lines [slurp netlist/datsplice.spice]] {
    if {[lindex $words end] eq "sar_logic"} {
      set instance [lrange $words 1 end-1]
    }
  }
  set subckt {}
  foreach words [spice_lines $spice_text] {
    if {[string equal -nocase [lindex $words 0] .subckt]} {
      lappend subckt [lrange $words 1 end]
    }
  }
  list [llength $instance] [expr {$subckt eq [list [list sar_logic {*}$instance]]}]
} -result {26 1}

test synth-1.3 {every instance has its pins in the kit's order, as the gate netlist connects them} -body {
  set from_spice [spice_instances $spice_text $pins]
  set from_verilog [verilog_instances $verilog_text $pins]
  list [llength $from_spice] [expr {$from_spice eq $from_verilog}]
} -result {70 1}

test synth-1.4 {every power pin is on its rail and no other pin is} -body {
  set wrong {}
  foreach instance [spice_instances $spice_text $pins] {
    foreach connection [lrange $instance 1 end] {
      lassign [split $connection =] pin node
      set rail [expr {[dict exists $rails $pin] ? [dict get $rails $pin] : ""}]
      if {$node ne $rail && ($rail ne "" || $node in {vddd vss})} {
        lappend wrong [lindex $instance 0]:$connection
      }
    }
  }
  set wrong
} -result {}

test synth-1.5 {only the tie cells' spare outputs are left open, each on a node of its own} -body {
  set open {}
  foreach instance [spice_instances $spice_text $pins] {
    foreach connection [lrange $instance 1 end] {
      if {[string match *=open $connection]} {
        lappend open [lindex $instance 0]:$connection
      }
    }
  }
  set nodes [regexp -all -inline {\m_NC\d+\M} $spice_text]
  list [lsort -unique $open] [expr {[llength $nodes] == [llength [lsort -unique $nodes]]}]
} -result {sky130_fd_sc_hd__conb_1:LO=open 1}

# The comparison must see a swap of two input pins, or 1.3 would prove nothing
test synth-1.6 {a netlist with two pins of one cell swapped differs from the gate netlist} -body {
  set line [lindex [regexp -inline -line {^X\S+ (\S+) (\S+) (.* sky130_fd_sc_hd__nand2_1)$} $spice_text] 0]
  regexp {^(X\S+) (\S+) (\S+) (.*)$} $line -> name first second rest
  set swapped [string map [list $line "$name $second $first $rest"] $spice_text]
  list [expr {$first ne $second}] [expr {[spice_instances $swapped $pins] eq [verilog_instances $verilog_text $pins]}]
} -result {1 0}

# REFUSED INPUTS

test synth-2.1 {garbled RTL stops synthesis and leaves no netlist} -body {
  lassign [synthesise tests/cases/gate_garbled.sv $scratch/garbled] code message left
  list $code $left
} -result {1 {}}

test synth-2.2 {missing RTL stops synthesis and leaves no netlist} -body {
  lassign [synthesise tests/cases/gate_absent.sv $scratch/absent] code message left
  list $code [regexp {cannot read .*gate_absent\.sv} $message] $left
} -result {1 1 {}}

cleanupTests
