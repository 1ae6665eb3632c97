package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
unset -nocomplain env(SIGNOFF_DIR)
set script scripts/reset_test.tcl
set scratch [makeDirectory reset_test]

proc slurp {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Runs the reset test and returns {exit code, figure lines, last line of the output}
proc reset_test {args} {
  set code [catch {exec tclsh $::script {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output "" output
  set figures [regexp -all -inline -line {^unknown_outputs = \d+$} $output]
  return [list $code $figures [lindex [split [string trim $output] \n] end]]
}

# A copy of the RTL with one reset assignment removed
proc without_reset {pattern name} {
  set text [slurp rtl/sar_logic.sv]
  set count [regsub -line $pattern $text "" text]
  set path $::scratch/$name
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return [list $count $path]
}

# REAL REGISTER

test reset-1.1 {the gate netlist with the kit's models has no unknown output} -body {
  lassign [reset_test] code figures
  list $code $figures
} -result {0 {{unknown_outputs = 0}}}

test reset-1.2 {the RTL has no unknown output} -body {
  lassign [reset_test rtl/sar_logic.sv] code figures
  list $code $figures
} -result {0 {{unknown_outputs = 0}}}

test reset-1.3 {the run folder is SIGNOFF_DIR when set} -body {
  set folder $scratch/signoff_dir
  file mkdir $folder
  set env(SIGNOFF_DIR) $folder
  lassign [reset_test] code figures
  unset env(SIGNOFF_DIR)
  list $code [file exists $folder/compile.log] [file exists $folder/simulate.log]
} -result {0 1 1}

# LOST RESETS
# The code register is loaded only at the end of a conversion, so it stays unknown for the eight
# clocks from the release edge to the first end of conversion.
test reset-2.1 {code register without reset is unknown for eight clocks} -body {
  lassign [without_reset {^\s*d\s*<= 7'd0;$} no_code_reset.sv] count path
  lassign [reset_test $path] code figures
  list $count $code $figures
} -result {1 0 {{unknown_outputs = 8}}}

# valid is loaded at every enabled edge, so only the clock after the release edge is unknown
test reset-2.2 {valid without reset is unknown for one clock} -body {
  lassign [without_reset {^\s*valid\s*<= 1'b0;$} no_valid_reset.sv] count path
  lassign [reset_test $path] code figures
  list $count $code $figures
} -result {1 0 {{unknown_outputs = 1}}}

# REFUSED INPUTS

test reset-3.1 {missing source file} -body {
  reset_test $scratch/absent.sv
} -match regexp -result {^1 {} {reset_test: cannot read .*absent\.sv}$}

test reset-3.2 {garbled source stops iverilog} -body {
  reset_test tests/cases/reset_garbled.sv
} -match regexp -result {^1 {} {reset_test: iverilog failed, see compile\.log}$}

test reset-3.3 {a simulation that stops with an error} -body {
  reset_test tests/cases/reset_fatal.sv
} -match regexp -result {^1 {} {reset_test: vvp failed, see simulate\.log}$}

test reset-3.4 {a simulation that ends before the figure} -body {
  reset_test tests/cases/reset_early_finish.sv
} -match regexp -result {^1 {} {reset_test: expected one line 'unknown_outputs = N', found 0}$}

cleanupTests
