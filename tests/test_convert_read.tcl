package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases convert_waves.tcl]
set reader [file join $root scripts convert_read.tcl]
set scratch [makeDirectory convert_read]
set ideal {0 127 9 118 18 109 27 100 36 91 45 82 54 73 63 64}

proc read_figures {path {vdda 1.8} {vddd 1.8}} {
    global reader
    set figures {}
    foreach line [split [exec tclsh $reader $path $vdda $vddd] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc read_error {path {vdda 1.8} {vddd 1.8}} {
    global reader
    set status [catch {exec tclsh $reader $path $vdda $vddd} message]
    return [list $status [string match "convert_read: *" $message]]
}

# KNOWN ANSWERS
test ideal_codes {sixteen ideal codes read back exactly} -body {
    convert_waves $scratch/ideal.txt $ideal
    set figures [read_figures $scratch/ideal.txt]
    list [dict get $figures codes_read] [dict get $figures code_error_lsb] [dict get $figures code_02] [dict get $figures code_16]
} -result {16 0 127 64}

test worst_error_late {a larger error after a smaller one is the worst} -body {
    convert_waves $scratch/late.txt [lreplace [lreplace $ideal 2 2 10] 9 9 89]
    dict get [read_figures $scratch/late.txt] code_error_lsb
} -result 2

test worst_error_early {a larger error before a smaller one is the worst} -body {
    convert_waves $scratch/early.txt [lreplace [lreplace $ideal 2 2 7] 9 9 92]
    dict get [read_figures $scratch/early.txt] code_error_lsb
} -result 2

test read_after_edge {d is read while steady, not at the valid edge where it still holds the last code} -body {
    convert_waves $scratch/edge.txt $ideal
    dict get [read_figures $scratch/edge.txt] code_01
} -result 0

test fifteen_codes {fewer than sixteen codes give the failing code error} -body {
    convert_waves $scratch/short.txt [lrange $ideal 0 14]
    set figures [read_figures $scratch/short.txt]
    list [dict get $figures codes_read] [dict get $figures code_error_lsb]
} -result {15 128}

test seventeen_codes {an extra code gives the failing code error} -body {
    convert_waves $scratch/long.txt [concat $ideal 5]
    dict get [read_figures $scratch/long.txt] code_error_lsb
} -result 128

test undecided_bit {a bit half way between the rails gives the failing code error} -body {
    convert_waves $scratch/half.txt $ideal {4 0.9}
    dict get [read_figures $scratch/half.txt] code_error_lsb
} -result 128

test lower_supply {codes read at 1.62 V with its own threshold} -body {
    convert_waves $scratch/low.txt $ideal {} 0.2 1.1 1.62
    dict get [read_figures $scratch/low.txt 1.62 1.62] code_error_lsb
} -result 0

test top_range {top-plate extremes are taken outside the clamp only} -body {
    convert_waves $scratch/range.txt $ideal {} -0.05 1.4
    set figures [read_figures $scratch/range.txt]
    list [dict get $figures top_low_v] [dict get $figures top_high_v] [dict get $figures top_margin_v]
} -result {-0.0500 1.4000 0.5000}

# BAD INPUT
proc waves_with_line {path line} {
    global ideal
    convert_waves $path $ideal
    set channel [open $path a]
    puts $channel $line
    close $channel
}

test missing_file {a missing waveform file fails with a message} -body {
    read_error $scratch/none.txt
} -result {1 1}

test garbled_line {a line that is no number fails} -body {
    waves_with_line $scratch/garbled.txt "5.3e-06 1.8 x 0 0 0 0 0 0 0.6 0"
    read_error $scratch/garbled.txt
} -result {1 1}

test short_line {a line with too few fields fails} -body {
    waves_with_line $scratch/cut.txt "5.3e-06 1.8 0"
    read_error $scratch/cut.txt
} -result {1 1}

test missing_column {a file without the top plate fails} -body {
    set channel [open $scratch/columns.txt w]
    puts $channel " time v(valid) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.rst_top)"
    puts $channel "0 0 0 0 0 0 0 0 0 0"
    close $channel
    read_error $scratch/columns.txt
} -result {1 1}

test bad_supply {a supply that is no number fails} -body {
    convert_waves $scratch/supply.txt $ideal
    read_error $scratch/supply.txt 1.8 abc
} -result {1 1}

cleanupTests
