source [file join [file dirname [info script]] waves.tcl]

namespace eval residue {
    variable decisions 7
    variable window_lsb 4.0
    variable bits {b6 b5 b4 b3}
    variable selects {sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7}
}

proc residue::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc residue::positive {name value} {
    if {![waves::is_real $value] || $value <= 0} {
        error "$name '$value' is not a positive number"
    }
}

# MODEL
# One decision a line, as the model testbench writes them: conversion, decision, trial code and
# v(top) - vcm in volts.
proc residue::read_model {path} {
    variable decisions
    set result {}
    set number 0
    foreach line [split [string trimright [slurp $path residue] \n] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path line $number: expected 'conversion decision trial residue', found '$line'"
        }
        lassign $fields conversion decision trial value
        if {![regexp {^[0-9]{1,6}$} $conversion] || ![regexp {^[1-9]$} $decision]
                || ![regexp {^[0-9]{1,3}$} $trial] || ![waves::is_real $value]} {
            error "$path line $number: '$line' is garbled"
        }
        scan "$conversion $decision $trial" "%d %d %d" conversion decision trial
        if {$conversion < 1 || $decision > $decisions || $trial > 127} {
            error "$path line $number: '$line' is out of range"
        }
        lappend result [list $conversion $decision $trial [expr {double($value)}]]
    }
    if {[llength $result] == 0} {
        error "$path holds no decisions"
    }
    return $result
}

# TRANSISTORS
# The residue is read on the last row before each falling clk edge of a decide clock, which is
# the latch instant without the latch's kick. rst_top is high in the track clock and low in the
# seven decide clocks, so it closes each conversion. A conversion left open at the end of the
# run is dropped.
proc residue::read_waves {path vdda vddd} {
    variable decisions
    variable bits
    variable selects
    positive VDDA $vdda
    positive VDDD $vddd
    set waves [waves::read $path [concat {time clk vcm top rst_top} $bits $selects]]
    array set column [dict get $waves column]
    set rows [dict get $waves rows]

    set clock_half [expr {$vddd / 2.0}]
    set analog_half [expr {$vdda / 2.0}]
    set low_limit [expr {0.2 * $vddd}]
    set high_limit [expr {0.8 * $vddd}]

    set result {}
    set open {}
    set conversion 0
    set before [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $before $column(clk)] >= $clock_half && [lindex $row $column(clk)] < $clock_half} {
            set time [lindex $before $column(time)]
            if {[lindex $before $column(rst_top)] >= $analog_half} {
                if {[llength $open] > 0} {
                    incr conversion
                    if {[llength $open] != $decisions} {
                        error "conversion $conversion has [llength $open] decisions, not $decisions"
                    }
                    set decision 0
                    foreach item $open {
                        lappend result [list $conversion [incr decision] {*}$item]
                    }
                    set open {}
                }
            } else {
                set pattern 0
                foreach name $bits {
                    set level [lindex $before $column($name)]
                    if {$level >= $high_limit} {
                        set pattern [expr {2 * $pattern + 1}]
                    } elseif {$level <= $low_limit} {
                        set pattern [expr {2 * $pattern}]
                    } else {
                        error "$name is at $level V at $time s, neither low nor high"
                    }
                }
                set taps {}
                set index 0
                foreach name $selects {
                    set level [lindex $before $column($name)]
                    if {$level >= $high_limit} {
                        lappend taps $index
                    } elseif {$level > $low_limit} {
                        error "$name is at $level V at $time s, neither low nor high"
                    }
                    incr index
                }
                if {[llength $taps] != 1} {
                    error "[llength $taps] tap selects are high at $time s"
                }
                set value [expr {[lindex $before $column(top)] - [lindex $before $column(vcm)]}]
                lappend open [list [expr {8 * $pattern + [lindex $taps 0]}] $value]
            }
        }
        set before $row
    }
    if {[llength $result] == 0} {
        error "$path holds no whole conversion"
    }
    return $result
}

# COMPARISON
# Decisions are paired by conversion and decision number. A pair counts only where both took
# the same trial code, so that both followed the same code history, and where the transistors'
# top plate is within the window of vcm referred to vin. Both residues are referred to vin by
# the transistors' alpha, so an error of the model's alpha shows.
proc residue::compare {model transistors alpha lsb} {
    variable window_lsb
    positive alpha $alpha
    positive LSB $lsb
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "the model gave [llength $model] decisions and the transistors [llength $transistors]"
    }

    set worst 0.0
    set at {}
    set same 0
    set pairs {}
    foreach one $model other $transistors {
        lassign $one conversion decision trial model_value
        lassign $other other_conversion other_decision other_trial value
        if {$conversion != $other_conversion || $decision != $other_decision} {
            error "model decision $decision of conversion $conversion meets decision\
                $other_decision of conversion $other_conversion"
        }
        if {$trial != $other_trial} {
            continue
        }
        incr same
        if {abs($value) / $alpha > $window_lsb * $lsb} {
            continue
        }
        lappend pairs [list $conversion $decision $trial $model_value $value]
        set difference [expr {abs($model_value - $value) / $alpha / $lsb}]
        if {$at eq {} || $difference > $worst} {
            set worst $difference
            set at [list $conversion $decision $trial]
        }
    }
    if {[llength $pairs] == 0} {
        error "no decision of the same trial code has the top plate within $window_lsb LSB of vcm"
    }
    return [dict create residue_lsb $worst at $at same $same pairs $pairs]
}
