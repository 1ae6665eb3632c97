set expected {0 127 9 118 18 109 27 100 36 91 45 82 54 73 63 64}
set missing_code_error 128
set strobe_delay 20e-9

proc fail {message} {
    puts stderr "convert_read: $message"
    exit 1
}

source [file join [file dirname [info script]] waves.tcl]

# ARGUMENTS
if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/convert_read.tcl WAVES VDDA VDDD"
}
lassign $argv path vdda vddd
foreach {name value} [list VDDA $vdda VDDD $vddd] {
    if {![waves::is_real $value] || $value <= 0} {
        fail "$name must be a positive number, not '$value'"
    }
}

# WAVEFORMS
if {[catch {waves::read $path {time valid d6 d5 d4 d3 d2 d1 d0 top rst_top}} waves]} {
    fail $waves
}
array set column [dict get $waves column]
set rows [dict get $waves rows]

proc value {row name} {
    global column
    return [lindex $row $column($name)]
}

# CODES
# Each code is read half a clock after valid rises, while d is steady.
set digital_half [expr {$vddd / 2.0}]
set low_limit [expr {0.2 * $vddd}]
set high_limit [expr {0.8 * $vddd}]

set strobes {}
set previous [value [lindex $rows 0] valid]
foreach row [lrange $rows 1 end] {
    set level [value $row valid]
    if {$previous < $digital_half && $level >= $digital_half} {
        lappend strobes [expr {[value $row time] + $strobe_delay}]
    }
    set previous $level
}

set codes {}
foreach strobe $strobes {
    set sample {}
    foreach row $rows {
        if {[value $row time] >= $strobe} {
            set sample $row
            break
        }
    }
    if {$sample eq {}} {
        break
    }
    set code 0
    foreach bit {d6 d5 d4 d3 d2 d1 d0} {
        set level [value $sample $bit]
        if {$level >= $high_limit} {
            set code [expr {2 * $code + 1}]
        } elseif {$level <= $low_limit} {
            set code [expr {2 * $code}]
        } else {
            set code unknown
            break
        }
    }
    lappend codes $code
}

set code_error 0
foreach code $codes ideal $expected {
    if {$code eq {} || $ideal eq {} || $code eq "unknown"} {
        set code_error $missing_code_error
        break
    }
    set code_error [expr {max($code_error, abs($code - $ideal))}]
}

set index 0
foreach code $codes {
    incr index
    if {$code ne "unknown"} {
        puts [format "code_%02d = %d" $index $code]
    }
}
puts "codes_read = [llength $codes]"
puts "code_error_lsb = $code_error"

# TOP PLATE
# Range from each sampling instant until the clamp closes again
set analog_half [expr {$vdda / 2.0}]
set lowest {}
set highest {}
foreach row $rows {
    if {[value $row rst_top] >= $analog_half} {
        continue
    }
    set top [value $row top]
    if {$lowest eq {} || $top < $lowest} {
        set lowest $top
    }
    if {$highest eq {} || $top > $highest} {
        set highest $top
    }
}
if {$lowest eq {}} {
    fail "rst_top never falls in $path, so no conversion took place"
}
puts [format "top_low_v = %.4f" $lowest]
puts [format "top_high_v = %.4f" $highest]
puts [format "top_margin_v = %.4f" [expr {$vdda + 0.1 - $highest}]]
