set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts blocks.tcl]
source [file join $root scripts residue.tcl]

set order {0 127 9 118 18 109 27 100 36 91 45 82 54 73 63 64}

# BLOCK RUNS AND MODEL
# The transistor run has no noise, so the model runs with its noise off.
set folder [blocks::setting SIGNOFF_DIR]
set parameters [blocks::parameters]
blocks::write_parameters $parameters [file join $folder parameters.txt]
set vref [dict get $parameters vref]
set channel [open [file join $folder inputs.txt] w]
foreach code $order {
    puts $channel [format "%.12g" [expr {($code + 0.5) * $vref / 128.0}]]
}
close $channel
blocks::model "+params=parameters.txt +inputs=inputs.txt +codes=model_codes.txt +residues=model_residues.txt"

set channel [open [file join $folder model_codes.txt]]
set model_codes [split [string trim [read $channel]] \n]
close $channel
if {[llength $model_codes] != [llength $order]} {
    blocks::fail "the model gave [llength $model_codes] codes for [llength $order] inputs"
}

# TRANSISTORS
blocks::simulate benches/convert.sp convert [list {$ROOT} $root]
set reader [file join $root scripts convert_read.tcl]
if {[catch {exec tclsh $reader [file join $folder convert.txt] [blocks::setting SIGNOFF_VDD] \
        [blocks::setting SIGNOFF_VDDD]} output]} {
    blocks::fail "convert_read: $output"
}
set transistor_codes {}
foreach line [split $output \n] {
    if {[regexp {^code_(\d+) = (\d+)$} $line -> index code]} {
        lappend transistor_codes $code
    }
}
if {[llength $transistor_codes] != [llength $order]} {
    blocks::fail "the convert deck gave [llength $transistor_codes] codes for [llength $order] inputs"
}

# COMPARISON
foreach ideal $order model $model_codes transistor $transistor_codes {
    puts [format "input %3d: model %3s, transistors %3s" $ideal $model $transistor]
}
puts "code_diff_lsb = [blocks::worst_difference $model_codes $transistor_codes]"

# RESIDUES
# Referred to vin with the alpha that the weights run measured on the transistors
set alpha [dict get $parameters alpha]
set lsb [expr {$vref / 128.0}]
if {[catch {
    set model_decisions [residue::read_model [file join $folder model_residues.txt]]
    set transistor_decisions [residue::read_waves [file join $folder convert.txt] \
        [blocks::setting SIGNOFF_VDD] [blocks::setting SIGNOFF_VDDD]]
    set comparison [residue::compare $model_decisions $transistor_decisions $alpha $lsb]
} message]} {
    blocks::fail "residue: $message"
}
foreach pair [dict get $comparison pairs] {
    lassign $pair conversion decision trial model_value value
    puts [format "input %3d, decision %d, trial %3d: model %+8.3f mV, transistors %+8.3f mV" \
        [lindex $order $conversion-1] $decision $trial [expr {$model_value * 1e3}] [expr {$value * 1e3}]]
}
lassign [dict get $comparison at] conversion decision trial
puts "residue worst at input [lindex $order $conversion-1], decision $decision, trial code $trial"
puts "residue_decisions = [llength [dict get $comparison pairs]]"
puts [format "residue_lsb = %.4f" [dict get $comparison residue_lsb]]
