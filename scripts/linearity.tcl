namespace eval linearity {
    variable transitions 127
    variable min_codes 64
    variable floor_db -300.0
}

proc linearity::is_real {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

proc linearity::is_finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc linearity::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LEVELS
# A level of "none" is a transition that the model's search did not find within its range. A
# monotonic transfer can lose transitions only at its ends, so a gap between found levels fails.

proc linearity::check_levels {levels} {
    variable transitions
    if {[llength $levels] != $transitions} {
        error "[llength $levels] levels given, $transitions needed"
    }
    set k 0
    set gap 0
    foreach level $levels {
        incr k
        if {$level eq "none"} {
            if {[info exists previous]} {
                set gap $k
            }
            continue
        }
        if {![is_finite $level]} {
            error "level of k $k is '$level', not a finite number"
        }
        if {$gap} {
            error "level of k $k follows k $gap, which has none"
        }
        if {[info exists previous] && $level < $previous} {
            error "level of k $k ($level V) is below that of k [expr {$k - 1}] ($previous V)"
        }
        set previous $level
    }
}

proc linearity::read_levels {path} {
    variable transitions
    set text [slurp $path levels]

    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected 'k level', found '$line'"
        }
        lassign $fields word level
        if {![regexp {^[0-9]{1,4}$} $word]} {
            error "$path line $number: '$word' is not a transition number"
        }
        # Read k as decimal, because Tcl takes a leading zero for octal
        scan $word %d k
        if {$k < 1 || $k > $transitions} {
            error "$path line $number: k $k is outside 1 to $transitions"
        }
        if {[dict exists $found $k]} {
            error "$path line $number: k $k given twice"
        }
        if {$level eq "none"} {
            dict set found $k none
            continue
        }
        if {![is_real $level] || ![is_finite $level]} {
            error "$path line $number: level '$level' of k $k is not a number"
        }
        dict set found $k [expr {double($level)}]
    }

    if {[dict size $found] == 0} {
        error "$path holds no levels"
    }
    set levels {}
    for {set k 1} {$k <= $transitions} {incr k} {
        if {![dict exists $found $k]} {
            error "$path has no level for k $k"
        }
        lappend levels [dict get $found $k]
    }
    if {[catch {check_levels $levels} message]} {
        error "$path: $message"
    }
    return $levels
}

# DNL AND INL

proc linearity::worst {values first} {
    set worst 0.0
    set at $first
    set index $first
    foreach value $values {
        if {$value ne "none" && abs($value) > abs($worst)} {
            set worst $value
            set at $index
        }
        incr index
    }
    return [list $worst $at]
}

# The LSB, INL and offset are taken from the first and last levels found. A code beside a
# transition that was not found has no measured width, so it counts as missing (DNL -1).
proc linearity::analyse {levels lsb_ideal} {
    variable transitions
    check_levels $levels
    if {![is_finite $lsb_ideal] || $lsb_ideal <= 0} {
        error "ideal LSB '$lsb_ideal' is not a positive number"
    }

    set known {}
    set k 0
    foreach level $levels {
        incr k
        if {$level ne "none"} {
            lappend known $k
        }
    }
    if {[llength $known] < 2} {
        error "[llength $known] of $transitions levels found, so the transfer has no span"
    }
    set first_k [lindex $known 0]
    set last_k [lindex $known end]
    set first [lindex $levels $first_k-1]
    set last [lindex $levels $last_k-1]
    if {$last <= $first} {
        error "every level is $first V, so the transfer has no span"
    }
    set lsb [expr {($last - $first) / ($last_k - $first_k)}]

    set dnl {}
    set missing {}
    for {set k 1} {$k < $transitions} {incr k} {
        set lower [lindex $levels $k-1]
        set upper [lindex $levels $k]
        if {$lower eq "none" || $upper eq "none"} {
            lappend dnl -1.0
            lappend missing $k
            continue
        }
        set width [expr {$upper - $lower}]
        lappend dnl [expr {$width / $lsb - 1.0}]
        if {$width == 0} {
            lappend missing $k
        }
    }

    set inl {}
    set k 0
    foreach level $levels {
        incr k
        if {$level eq "none"} {
            lappend inl none
        } else {
            lappend inl [expr {($level - $first) / $lsb - ($k - $first_k)}]
        }
    }

    lassign [worst $dnl 1] dnl_worst dnl_code
    lassign [worst $inl 1] inl_worst inl_code
    return [dict create \
        lsb $lsb dnl $dnl inl $inl \
        dnl_worst $dnl_worst dnl_code $dnl_code dnl_lsb [expr {abs($dnl_worst)}] \
        inl_worst $inl_worst inl_code $inl_code inl_lsb [expr {abs($inl_worst)}] \
        missing $missing \
        offset_lsb [expr {$first / $lsb_ideal - $first_k}] \
        gain_error_pct [expr {100.0 * ($lsb / $lsb_ideal - 1.0)}]]
}

# INL of an unfound level is written as NaN, which plotting skips
proc linearity::write_profile {transfer path} {
    if {[catch {open $path w} channel]} {
        error "cannot write $path"
    }
    puts $channel "# generated by scripts/linearity.tcl from the transition levels: code dnl_lsb inl_lsb"
    set code 0
    foreach dnl [dict get $transfer dnl] inl [lrange [dict get $transfer inl] 0 end-1] {
        incr code
        if {$inl eq "none"} {
            puts $channel [format "%d %.6f NaN" $code $dnl]
        } else {
            puts $channel [format "%d %.6f %.6f" $code $dnl $inl]
        }
    }
    close $channel
}

# CODES AND SPECTRUM

proc linearity::read_codes {path} {
    variable transitions
    variable min_codes
    set text [slurp $path codes]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }

    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set word [string trim $line]
        if {![regexp {^[0-9]{1,3}$} $word]} {
            error "$path line $number: '$word' is not a code"
        }
        scan $word %d code
        if {$code > $transitions} {
            error "$path line $number: code $code is outside 0 to $transitions"
        }
        lappend codes $code
    }
    if {[llength $codes] < $min_codes} {
        error "$path holds [llength $codes] codes, at least $min_codes needed"
    }
    return $codes
}

proc linearity::signal_bin {word count} {
    set bin 0
    if {[regexp {^[0-9]{1,9}$} $word]} {
        scan $word %d bin
    }
    if {$bin < 1 || 2 * $bin >= $count} {
        error "signal bin '$word' is not between 1 and [expr {($count - 1) / 2}] for $count codes"
    }
    return $bin
}

proc linearity::power {codes} {
    variable min_codes
    package require math::fourier

    set count [llength $codes]
    if {$count < $min_codes} {
        error "$count codes given, at least $min_codes needed"
    }
    foreach code $codes {
        if {![is_finite $code]} {
            error "code '$code' is not a number"
        }
    }

    set power {}
    foreach bin [math::fourier::dft $codes] {
        lassign $bin real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $power
}

proc linearity::sndr {codes signal_bin} {
    set power [power $codes]
    set signal_bin [signal_bin $signal_bin [llength $power]]
    set mirror [expr {[llength $power] - $signal_bin}]

    set signal [expr {[lindex $power $signal_bin] + [lindex $power $mirror]}]
    set rest 0.0
    set bin 0
    foreach value $power {
        if {$bin != 0 && $bin != $signal_bin && $bin != $mirror} {
            set rest [expr {$rest + $value}]
        }
        incr bin
    }
    if {$signal == 0} {
        error "bin $signal_bin holds no power"
    }
    if {$rest == 0} {
        error "no power outside bin $signal_bin, so SNDR is unbounded"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

proc linearity::spectrum {codes signal_bin} {
    variable floor_db
    set power [power $codes]
    set signal_bin [signal_bin $signal_bin [llength $power]]
    set signal [lindex $power $signal_bin]
    if {$signal == 0} {
        error "bin $signal_bin holds no power"
    }

    # Empty bins are set to the floor to keep the log finite
    set spectrum {}
    foreach value [lrange $power 0 [expr {[llength $power] / 2}]] {
        if {$value > 0} {
            lappend spectrum [expr {max($floor_db, 10.0 * log10($value / $signal))}]
        } else {
            lappend spectrum $floor_db
        }
    }
    return $spectrum
}

proc linearity::write_spectrum {codes signal_bin path} {
    set spectrum [spectrum $codes $signal_bin]
    if {[catch {open $path w} channel]} {
        error "cannot write $path"
    }
    puts $channel "# generated by scripts/linearity.tcl from the sine codes: bin power_db (relative to the signal bin)"
    set bin 0
    foreach level $spectrum {
        puts $channel [format "%d %.3f" $bin $level]
        incr bin
    }
    close $channel
}

proc linearity::enob {sndr_db} {
    return [expr {($sndr_db - 1.76) / 6.02}]
}

# COMMAND LINE

proc linearity::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/linearity.tcl LEVELS_FILE CODES_FILE SIGNAL_BIN VREF"
    }
    lassign $arguments levels_path codes_path signal_bin vref
    if {![is_real $vref] || ![is_finite $vref] || $vref <= 0} {
        error "vref '$vref' is not a positive number"
    }

    set result [analyse [read_levels $levels_path] [expr {$vref / 128.0}]]
    set sndr_db [sndr [read_codes $codes_path] $signal_bin]

    set lines {}
    foreach name {dnl_lsb inl_lsb dnl_worst} {
        lappend lines [format "%s = %.4f" $name [dict get $result $name]]
    }
    lappend lines [format "dnl_code = %d" [dict get $result dnl_code]]
    lappend lines [format "inl_worst = %.4f" [dict get $result inl_worst]]
    lappend lines [format "inl_code = %d" [dict get $result inl_code]]
    lappend lines [format "missing_codes = %d" [llength [dict get $result missing]]]
    lappend lines [format "offset_lsb = %.4f" [dict get $result offset_lsb]]
    lappend lines [format "gain_error_pct = %.4f" [dict get $result gain_error_pct]]
    lappend lines [format "sndr_db = %.3f" $sndr_db]
    lappend lines [format "enob = %.3f" [enob $sndr_db]]
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $::argv} output]} {
        puts stderr "linearity: [lindex [split $output \n] 0]"
        exit 1
    }
    puts $output
}
