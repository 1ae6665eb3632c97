#!/usr/bin/env tclsh

proc fail {message} {
  puts stderr "gate_spice: $message"
  exit 1
}

proc slurp {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# KIT PIN ORDER

proc read_kit {path} {
  set text [slurp $path]
  regsub -all {\n[ \t]*\+} $text " " text
  set pins [dict create]
  foreach line [split $text \n] {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> cell rest]} {
      continue
    }
    set order {}
    foreach word [regexp -all -inline {\S+} $rest] {
      if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
        break
      }
      lappend order $word
    }
    dict set pins [string tolower $cell] $order
  }
  if {[dict size $pins] == 0} {
    fail "$path holds no .subckt line"
  }
  return $pins
}

# VERILOG TOKENS

proc tokenize {text} {
  # Blank out comments but keep their newlines, so line numbers stay right
  foreach pattern {{/\*.*?\*/} {//[^\n]*}} {
    foreach span [lreverse [regexp -all -inline -indices $pattern $text]] {
      lassign $span first last
      set blank [regsub -all {[^\n]} [string range $text $first $last] " "]
      set text [string replace $text $first $last $blank]
    }
  }

  set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S}
  set tokens {}
  set line 1
  set counted 0
  foreach span [regexp -all -inline -indices $pattern $text] {
    lassign $span first last
    incr line [regexp -all {\n} [string range $text $counted [expr {$first - 1}]]]
    set counted $first
    set word [string range $text $first $last]
    if {[string index $word 0] eq "\\"} {
      lappend tokens [list name [string range $word 1 end] $line]
    } elseif {[regexp {^[A-Za-z_]} $word]} {
      lappend tokens [list name $word $line]
    } elseif {[regexp {^[0-9]+$} $word]} {
      lappend tokens [list number $word $line]
    } elseif {[string first ' $word] >= 0} {
      lappend tokens [list constant $word $line]
    } else {
      lappend tokens [list symbol $word $line]
    }
  }
  lappend tokens [list end "end of file" $line]
  return $tokens
}

# PARSER STATE AND HELPERS

proc peek {} {
  return [lindex $::tokens $::position 1]
}

proc next_token {} {
  set token [lindex $::tokens $::position]
  if {[lindex $token 0] ne "end"} {
    incr ::position
  }
  return $token
}

proc unparsed {token} {
  fail "$::netlist line [lindex $token 2]: cannot parse near '[lindex $token 1]'"
}

proc expect {kind {value ""}} {
  set token [next_token]
  if {[lindex $token 0] ne $kind || ($value ne "" && [lindex $token 1] ne $value)} {
    unparsed $token
  }
  return [lindex $token 1]
}

proc accept {value} {
  if {[lindex $::tokens $::position 0] eq "symbol" && [peek] eq $value} {
    incr ::position
    return 1
  }
  return 0
}

# Bits of a declared net, left index first. A bus bit is "name index", which no
# Verilog name can collide with, not even an escaped one such as \a[3].
proc bits_of {name line {left ""} {right ""}} {
  if {![dict exists $::declared $name]} {
    fail "$::netlist line $line: net '$name' is not declared"
  }
  set range [dict get $::declared $name]
  if {$range eq ""} {
    if {$left ne ""} {
      fail "$::netlist line $line: '$name' is not a bus"
    }
    return [list $name]
  }
  lassign $range msb lsb
  if {$left eq ""} {
    lassign $range left right
  }
  set low [expr {min($msb, $lsb)}]
  set high [expr {max($msb, $lsb)}]
  foreach index [list $left $right] {
    if {$index < $low || $index > $high} {
      fail "$::netlist line $line: index $index is outside '$name'"
    }
  }
  set step [expr {$left >= $right ? -1 : 1}]
  set bits {}
  for {set index $left} {$index != $right + $step} {incr index $step} {
    lappend bits "$name $index"
  }
  return $bits
}

proc expression {} {
  set token [next_token]
  lassign $token kind value line
  if {$kind eq "symbol" && $value eq "\{"} {
    set bits {}
    while 1 {
      lappend bits {*}[expression]
      if {[accept "\}"]} {
        return $bits
      }
      expect symbol ,
    }
  }
  if {$kind eq "constant" || $kind eq "number"} {
    fail "$::netlist line $line: constant '$value' needs a tie cell"
  }
  if {$kind ne "name"} {
    unparsed $token
  }
  if {![accept \[]} {
    return [bits_of $value $line]
  }
  set left [expect number]
  set right $left
  if {[accept :]} {
    set right [expect number]
  }
  expect symbol \]
  return [bits_of $value $line $left $right]
}

proc declaration {keyword} {
  set range ""
  if {[accept \[]} {
    set msb [expect number]
    expect symbol :
    set lsb [expect number]
    expect symbol \]
    set range [list $msb $lsb]
  }
  while 1 {
    set line [lindex $::tokens $::position 2]
    set name [expect name]
    if {[dict exists $::declared $name] && [dict get $::declared $name] ne $range} {
      fail "$::netlist line $line: '$name' is declared twice with different widths"
    }
    dict set ::declared $name $range
    if {$keyword ne "wire"} {
      dict set ::direction $name $keyword
    }
    if {![accept ,]} {
      break
    }
  }
  expect symbol \;
}

proc instance {cell line} {
  set name [expect name]
  if {![dict exists $::kit [string tolower $cell]]} {
    fail "$::netlist line $line: cell '$cell' is not in the kit netlist"
  }
  expect symbol (
  set pins [dict create]
  if {![accept )]} {
    while 1 {
      expect symbol .
      set pin [expect name]
      expect symbol (
      set bits {}
      if {![accept )]} {
        set bits [expression]
        expect symbol )
      }
      if {[llength $bits] > 1} {
        fail "$::netlist line $line: pin $pin of '$name' takes [llength $bits] bits"
      }
      dict set pins $pin [lindex $bits 0]
      if {![accept ,]} {
        break
      }
    }
    expect symbol )
  }
  expect symbol \;
  lappend ::instances [list $name $cell $pins $line]
}

proc assignment {line} {
  while 1 {
    set left [expression]
    expect symbol =
    set right [expression]
    if {[llength $left] != [llength $right]} {
      fail "$::netlist line $line: assign joins [llength $left] bits to [llength $right]"
    }
    foreach a $left b $right {
      join_nets $a $b
    }
    if {![accept ,]} {
      break
    }
  }
  expect symbol \;
}

proc parse_module {} {
  expect name module
  set ::module [expect name]
  set ::ports {}
  if {[accept (]} {
    if {![accept )]} {
      while 1 {
        lappend ::ports [expect name]
        if {![accept ,]} {
          break
        }
      }
      expect symbol )
    }
  }
  expect symbol \;

  while 1 {
    set token [next_token]
    lassign $token kind value line
    if {$kind ne "name"} {
      unparsed $token
    }
    switch -- $value {
      input - output - inout - wire {declaration $value}
      assign {assignment $line}
      endmodule {break}
      reg - tri - supply0 - supply1 - parameter - localparam - always - initial - generate - module {
        unparsed $token
      }
      default {instance $value $line}
    }
  }
  if {[lindex $::tokens $::position 0] ne "end"} {
    unparsed [lindex $::tokens $::position]
  }
}

# NET ALIASES

proc find_net {bit} {
  while {[dict exists $::parent $bit]} {
    set bit [dict get $::parent $bit]
  }
  return $bit
}

proc join_nets {a b} {
  set a [find_net $a]
  set b [find_net $b]
  if {$a ne $b} {
    dict set ::parent $b $a
  }
}

# SPICE NAMES

proc legal {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  if {[regexp {^[0-9]*$} $name]} {
    set name n$name
  }
  return $name
}

proc spice_bit {bit} {
  lassign [split $bit " "] name index
  return [legal $name$index]
}

# Reserve a name, comparing without case as SPICE does
proc claim {name} {
  set base $name
  set count 0
  while {[dict exists $::taken [string tolower $name]]} {
    set name ${base}_[incr count]
  }
  dict set ::taken [string tolower $name] 1
  return $name
}

# Ports keep their names. Other nets prefer a source name over a generated one.
proc rank {bit} {
  set name [lindex [split $bit " "] 0]
  if {[dict exists $::port_bits $bit]} {
    return 0
  }
  if {[regexp {^[_$]} $name]} {
    return 2
  }
  return 1
}

proc write_line {channel words} {
  set line [lindex $words 0]
  foreach word [lrange $words 1 end] {
    if {[string length "$line $word"] > 100} {
      puts $channel $line
      set line "+ $word"
    } else {
      append line " $word"
    }
  }
  puts $channel $line
}

# MAIN

if {$argc != 3} {
  fail "usage: tclsh gate_spice.tcl NETLIST.v KIT_CELLS.spice OUT.spice"
}
lassign $argv netlist kit_path output

set kit [read_kit $kit_path]
set tokens [tokenize [slurp $netlist]]
set position 0
set declared [dict create]
set direction [dict create]
set parent [dict create]
set instances {}
parse_module

set supplies {vpwr vddd vpb vddd vgnd vss vnb vss}

# Port bits in header order, buses left index first
set port_bits [dict create]
set port_nodes {}
foreach port $ports {
  if {![dict exists $direction $port]} {
    fail "port '$port' has no input or output declaration"
  }
  foreach bit [bits_of $port 0] {
    dict set port_bits $bit 1
    lappend port_nodes $bit
  }
}

# One name for each net, ports first
set taken [dict create vddd 1 vss 1 0 1 gnd 1]
set node [dict create]
set order $port_nodes
dict for {name range} $declared {
  lappend order {*}[bits_of $name 0]
}
set members [dict create]
foreach bit $order {
  dict lappend members [find_net $bit] $bit
}
foreach bit $port_nodes {
  set root [find_net $bit]
  if {[dict exists $node $root]} {
    fail "ports [dict get $node $root] and [spice_bit $bit] are the same net"
  }
  set name [spice_bit $bit]
  if {[dict exists $taken [string tolower $name]]} {
    fail "port name $name clashes with a supply or another port"
  }
  dict set node $root [claim $name]
}
foreach bit $order {
  set root [find_net $bit]
  if {[dict exists $node $root]} {
    continue
  }
  set best $bit
  foreach member [dict get $members $root] {
    if {[rank $member] < [rank $best]} {
      set best $member
    }
  }
  dict set node $root [claim [spice_bit $best]]
}

# Instance lines in kit pin order
set lines {}
set used [dict create]
foreach item $instances {
  lassign $item name cell pins line
  set order [dict get $kit [string tolower $cell]]
  set nodes {}
  foreach pin $order {
    if {[dict exists $supplies [string tolower $pin]]} {
      if {[dict exists $pins $pin]} {
        fail "$netlist line $line: '$name' connects supply pin $pin"
      }
      lappend nodes [dict get $supplies [string tolower $pin]]
      continue
    }
    if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
      fail "$netlist line $line: pin $pin of '$name' ($cell) is unconnected"
    }
    set root [find_net [dict get $pins $pin]]
    dict set used $root 1
    lappend nodes [dict get $node $root]
  }
  foreach pin [dict keys $pins] {
    if {$pin ni $order} {
      fail "$netlist line $line: $cell has no pin $pin"
    }
  }
  lappend lines [list [claim X[legal $name]] {*}$nodes $cell]
}
foreach bit $port_nodes {
  if {![dict exists $used [find_net $bit]]} {
    fail "port [spice_bit $bit] is not connected to any cell"
  }
}

# WRITE
set spice_ports {}
foreach bit $port_nodes {
  lappend spice_ports [dict get $node [find_net $bit]]
}
if {[catch {open $output w} channel]} {
  fail "cannot write $output"
}
puts $channel "* Generated by scripts/gate_spice.tcl from [file tail $netlist] and [file tail $kit_path]"
write_line $channel [list .subckt $module {*}$spice_ports vddd vss]
foreach words $lines {
  write_line $channel $words
}
puts $channel ".ends $module"
close $channel
