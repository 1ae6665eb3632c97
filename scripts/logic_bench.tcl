set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic bench]
}
file mkdir $folder

# COMPILE AND RUN
# The testbench calls the model's ideal() itself, and the model stops vvp with an error if it
# reaches a decision without parameters.
set sources [list $root/rtl/sar_logic.sv $root/model/datsplice_model.sv $root/tb/logic_tb.sv]
foreach source $sources {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}
set binary [file join $folder logic.vvp]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $binary 2>@1} output]} {
    fail "vvp: $output"
}
puts $output

# FIGURES
if {![regexp -line {^failures = (\d+)$} $output -> failures]
        || ![regexp -line {^checked = (\d+)$} $output -> checked]} {
    fail "the testbench printed no count of checks and failures"
}
if {$checked == 0} {
    fail "the testbench checked no conversion"
}
