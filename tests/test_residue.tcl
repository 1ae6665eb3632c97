package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts residue.tcl]
source [file join $root tests cases residue_waves.tcl]
set scratch [makeDirectory residue_runs]
set lsb [expr {1.2 / 128}]

# Seven decisions of an input at the centre of code 9, residues in LSB at alpha 1
proc code_nine {{scale 1.0}} {
    global lsb
    set pairs {}
    foreach trial {64 32 16 8 12 10 9} {
        lappend pairs [list $trial [expr {$scale * ($trial - 9.5) * $lsb}]]
    }
    return $pairs
}

# Decision lists as the readers return them, from conversions of {trial residue_lsb} pairs
proc decisions {conversions} {
    global lsb
    set result {}
    set conversion 0
    foreach pairs $conversions {
        incr conversion
        set decision 0
        foreach pair $pairs {
            lassign $pair trial value
            lappend result [list $conversion [incr decision] $trial [expr {$value * $lsb}]]
        }
    }
    return $result
}

proc nine {} {
    return {{64 54.5} {32 22.5} {16 6.5} {8 -1.5} {12 2.5} {10 0.5} {9 -0.5}}
}

# Replaces the residue of decision index of conversion 1
proc moved {index value} {
    set pairs [nine]
    lset pairs $index 1 $value
    return [decisions [list $pairs]]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc rounded {decisions} {
    global lsb
    set result {}
    foreach item $decisions {
        lassign $item conversion decision trial value
        lappend result [list $conversion $decision $trial [format %.3f [expr {$value / $lsb}]]]
    }
    return $result
}

# WAVEFORMS
test waves_known {two conversions read back, and the one the run cut short is dropped} -body {
    set path [file join $scratch known.txt]
    residue_waves $path [list [code_nine] [code_nine 0.5]] [lrange [code_nine] 0 2]
    set result [rounded [residue::read_waves $path 1.8 1.8]]
    list [llength $result] [lindex $result 0] [lindex $result 6] [lindex $result 10]
} -result {14 {1 1 64 54.500} {1 7 9 -0.500} {2 4 8 -0.750}}

test waves_low_supply {levels read against a supply of 1.62 V} -body {
    set path [file join $scratch low.txt]
    residue_waves $path [list [code_nine]] {} {} 1.62
    llength [residue::read_waves $path 1.62 1.62]
} -result 7

test waves_missing_column {a file without vcm fails} -body {
    set channel [open [file join $scratch columns.txt] w]
    puts $channel " time v(clk) v(xdut.top) v(xdut.rst_top) v(xdut.b6) v(xdut.b5) v(xdut.b4) v(xdut.b3)"
    puts $channel "0 1.8 0.6 1.8 1.8 0 0 0"
    close $channel
    residue::read_waves [file join $scratch columns.txt] 1.8 1.8
} -returnCodes error -match glob -result {*has no column vcm*}

test waves_garbled {a line that holds a word fails} -body {
    set path [file join $scratch garbled.txt]
    residue_waves $path [list [code_nine]]
    set channel [open $path a]
    puts $channel "1e-06 1.8 0.6 0.6 x 0 0 0 0 1.8 0 0 0 0 0 0 0"
    close $channel
    residue::read_waves $path 1.8 1.8
} -returnCodes error -match glob -result {*holds 'x', which is no number*}

test waves_undecided_bit {a bit line half way between the rails fails} -body {
    set path [file join $scratch bit.txt]
    residue_waves $path [list [code_nine]] {} {{1 3} {b5 0.9}}
    residue::read_waves $path 1.8 1.8
} -returnCodes error -match glob -result {*b5 is at 0.9 V*}

test waves_two_taps {two tap selects high fail} -body {
    set path [file join $scratch taps.txt]
    residue_waves $path [list [code_nine]] {} {{1 5} {sel7 1.8}}
    residue::read_waves $path 1.8 1.8
} -returnCodes error -match glob -result {*2 tap selects are high*}

test waves_short_conversion {a conversion of six decisions fails} -body {
    set path [file join $scratch six.txt]
    residue_waves $path [list [lrange [code_nine] 0 5] [code_nine]]
    residue::read_waves $path 1.8 1.8
} -returnCodes error -match glob -result {*conversion 1 has 6 decisions*}

test waves_none {a run that ends inside its first conversion holds no whole conversion} -body {
    set path [file join $scratch none.txt]
    residue_waves $path {} [lrange [code_nine] 0 3]
    residue::read_waves $path 1.8 1.8
} -returnCodes error -match glob -result {*no whole conversion*}

test waves_no_file {a missing waveform file fails} -body {
    residue::read_waves [file join $scratch absent.txt] 1.8 1.8
} -returnCodes error -match glob -result {no waveform file*}

# MODEL FILE
test model_known {the model's decisions read back} -body {
    set path [write_lines [file join $scratch model.txt] {"1 1 64 5.1e-01" "1 2 32 -2.5e-03" "2 1 64 -4.0e-01"}]
    residue::read_model $path
} -result {{1 1 64 0.51} {1 2 32 -0.0025} {2 1 64 -0.4}}

test model_garbled {a residue that is no number fails} -body {
    residue::read_model [write_lines [file join $scratch model_word.txt] {"1 1 64 5.1e-01" "1 2 32 x"}]
} -returnCodes error -match glob -result {*line 2: '1 2 32 x' is garbled}

test model_range {a trial code of 128 and a decision of 8 fail} -body {
    list [catch {residue::read_model [write_lines [file join $scratch model_trial.txt] {"1 1 128 0.1"}]}] \
        [catch {residue::read_model [write_lines [file join $scratch model_decision.txt] {"1 8 64 0.1"}]}]
} -result {1 1}

test model_fields {a line of three fields fails} -body {
    residue::read_model [write_lines [file join $scratch model_fields.txt] {"1 1 64"}]
} -returnCodes error -match glob -result {*expected 'conversion decision trial residue'*}

test model_empty {an empty file fails} -body {
    residue::read_model [write_lines [file join $scratch model_empty.txt] {}]
} -returnCodes error -match glob -result {*no decisions*}

# COMPARISON
test compare_equal {equal residues give 0 over the three decisions within 4 LSB} -body {
    set result [residue::compare [decisions [list [nine]]] [decisions [list [nine]]] 1.0 $lsb]
    list [dict get $result residue_lsb] [llength [dict get $result pairs]] [dict get $result same]
} -result {0.0 4 7}

test compare_known {0.2 LSB at the last decision, referred by alpha 0.8} -body {
    set model [decisions [list [nine]]]
    set transistors [moved 6 -0.3]
    set result [residue::compare $model $transistors 0.8 $lsb]
    list [format %.4f [dict get $result residue_lsb]] [dict get $result at]
} -result {0.2500 {1 7 9}}

test compare_worst_late {a larger difference after a smaller one is the worst} -body {
    set model [decisions [list [nine]]]
    set transistors [decisions [list {{64 54.5} {32 22.5} {16 6.5} {8 -1.4} {12 2.5} {10 0.2} {9 -0.5}}]]
    set result [residue::compare $model $transistors 1.0 $lsb]
    list [format %.4f [dict get $result residue_lsb]] [dict get $result at]
} -result {0.3000 {1 6 10}}

test compare_worst_early {a larger difference before a smaller one is the worst} -body {
    set model [decisions [list [nine]]]
    set transistors [decisions [list {{64 54.5} {32 22.5} {16 6.5} {8 -1.2} {12 2.5} {10 0.4} {9 -0.5}}]]
    set result [residue::compare $model $transistors 1.0 $lsb]
    list [format %.4f [dict get $result residue_lsb]] [dict get $result at]
} -result {0.3000 {1 4 8}}

test compare_either_sign {a model residue above or below the transistors' counts alike} -body {
    set model [decisions [list [nine]]]
    list [format %.4f [dict get [residue::compare $model [moved 5 0.8] 1.0 $lsb] residue_lsb]] \
        [format %.4f [dict get [residue::compare $model [moved 5 0.2] 1.0 $lsb] residue_lsb]]
} -result {0.3000 0.3000}

test compare_window {a transistor residue beyond 4 LSB is left out} -body {
    set model [decisions [list [nine]]]
    set transistors [decisions [list {{64 54.5} {32 22.5} {16 6.5} {8 -4.1} {12 2.5} {10 0.5} {9 -0.5}}]]
    dict get [residue::compare $model $transistors 1.0 $lsb] residue_lsb
} -result 0.0

test compare_history {a decision of another trial code is left out, however far apart} -body {
    set model [decisions [list [nine]]]
    set transistors [decisions [list {{64 54.5} {32 22.5} {16 6.5} {8 -1.5} {12 2.5} {10 0.5} {8 3.0}}]]
    set result [residue::compare $model $transistors 1.0 $lsb]
    list [dict get $result residue_lsb] [dict get $result same] [llength [dict get $result pairs]]
} -result {0.0 6 3}

test compare_none_near {no decision within 4 LSB fails} -body {
    set far {{64 54.5} {32 22.5} {16 6.5} {8 -5} {12 5} {10 4.5} {9 -4.5}}
    residue::compare [decisions [list $far]] [decisions [list $far]] 1.0 $lsb
} -returnCodes error -match glob -result {*no decision of the same trial code*}

test compare_counts {unequal counts fail} -body {
    residue::compare [decisions [list [nine] [nine]]] [decisions [list [nine]]] 1.0 $lsb
} -returnCodes error -match glob -result {*the model gave 14 decisions and the transistors 7*}

test compare_empty {no decisions at all fail} -body {
    residue::compare {} {} 1.0 $lsb
} -returnCodes error -match glob -result {*the model gave 0 decisions*}

test compare_misaligned {decisions out of step fail} -body {
    set model [decisions [list [nine]]]
    set transistors [lreplace $model 2 2 {1 4 16 0}]
    residue::compare $model $transistors 1.0 $lsb
} -returnCodes error -match glob -result {*decision 3 of conversion 1 meets decision 4*}

test compare_bad_alpha {an alpha that is no positive number fails} -body {
    list [catch {residue::compare [decisions [list [nine]]] [decisions [list [nine]]] 0 $lsb}] \
        [catch {residue::compare [decisions [list [nine]]] [decisions [list [nine]]] abc $lsb}]
} -result {1 1}

cleanupTests
