package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts linearity.tcl]
set cases [file join $root tests cases]
source $script
set scratch [makeDirectory linearity]
set vref 1.2
set lsb [expr {$vref / 128}]
set pi [expr {acos(-1)}]

# Expected is a tolerance followed by the values, actual is the list of values
proc near_match {expected actual} {
    set tolerance [lindex $expected 0]
    set values [lrange $expected 1 end]
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# LEVELS IN MEMORY
proc ideal_levels {{step ""} {shift 0.0}} {
    global lsb
    if {$step eq ""} {
        set step $lsb
    }
    set levels {}
    for {set k 1} {$k <= 127} {incr k} {
        lappend levels [expr {($k + $shift) * $step}]
    }
    return $levels
}

# Moves single levels by a number of LSB, which sets the INL there
proc shifted_levels {shifts} {
    global lsb
    set levels [ideal_levels]
    dict for {k shift} $shifts {
        lset levels $k-1 [expr {[lindex $levels $k-1] + $shift * $lsb}]
    }
    return $levels
}

# Builds the levels from code widths of 1 LSB plus the given DNL
proc widened_levels {widths} {
    global lsb
    set levels [list $lsb]
    for {set code 1} {$code < 127} {incr code} {
        set extra 0.0
        if {[dict exists $widths $code]} {
            set extra [dict get $widths $code]
        }
        lappend levels [expr {[lindex $levels end] + (1.0 + $extra) * $lsb}]
    }
    return $levels
}

proc largest {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc figures {result args} {
    set values {}
    foreach name $args {
        lappend values [dict get $result $name]
    }
    return $values
}

# FILES AND THE SCRIPT
proc write_lines {path lines} {
    set channel [open $path w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    return $path
}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Copies the levels case with the line of transition k replaced by the given lines
proc edit_levels {name k replacement} {
    global cases scratch
    set lines {}
    foreach line [read_lines [file join $cases linearity_levels.txt]] {
        if {[lindex $line 0] eq $k} {
            lappend lines {*}$replacement
        } else {
            lappend lines $line
        }
    }
    return [write_lines [file join $scratch $name] $lines]
}

proc edit_codes {name number replacement} {
    global cases scratch
    set lines [read_lines [file join $cases linearity_codes.txt]]
    set lines [lreplace $lines $number-1 $number-1 {*}$replacement]
    return [write_lines [file join $scratch $name] $lines]
}

proc run_script {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# A failure gives exit 1 and one line, which must match the pattern
proc run_error {pattern args} {
    lassign [run_script {*}$args] status output
    set lines [split $output \n]
    return [list $status [llength $lines] [string match "linearity: $pattern" $output]]
}

proc levels_error {pattern path} {
    global cases vref
    run_error $pattern $path [file join $cases linearity_codes.txt] 509 $vref
}

proc codes_error {pattern path} {
    global cases vref
    run_error $pattern [file join $cases linearity_levels.txt] $path 509 $vref
}

# SINE CODES
proc sine_codes {amplitude {bin 509} {count 1024}} {
    global pi
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [expr {int(floor(64 + $amplitude * sin(2 * $pi * $bin * $n / $count)))}]
    }
    return $codes
}

proc two_tones {} {
    global pi
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {64 + 60 * sin(2 * $pi * 509 * $n / 1024) + 6 * cos(2 * $pi * 101 * $n / 1024)}]
    }
    return $samples
}

# KNOWN TRANSFERS
test ideal_transfer {an ideal transfer has no DNL, INL, offset or gain error} -body {
    set result [linearity::analyse [ideal_levels] $lsb]
    concat [figures $result lsb offset_lsb gain_error_pct] \
        [largest [dict get $result dnl]] [largest [dict get $result inl]] \
        [llength [dict get $result dnl]] [llength [dict get $result inl]] [llength [dict get $result missing]]
} -match near -result {1e-9 0.009375 0 0 0 0 126 127 0}

test widened_code {code 40 widened by 0.3 LSB narrows code 41} -body {
    set result [linearity::analyse [shifted_levels {41 0.3}] $lsb]
    concat [lrange [dict get $result dnl] 38 41] [lrange [dict get $result inl] 39 41]
} -match near -result {1e-9 0 0.3 -0.3 0 0 0.3 0}

test bow {a parabolic bow of 0.5 LSB peaks at code 64} -body {
    set levels {}
    for {set k 1} {$k <= 127} {incr k} {
        lappend levels [expr {$lsb * ($k + 2.0 * ($k - 1) * (127 - $k) / 15876.0)}]
    }
    set result [linearity::analyse $levels $lsb]
    concat [figures $result inl_worst inl_code inl_lsb] \
        [lindex [dict get $result dnl] 0] [lindex [dict get $result dnl] end]
} -match near -result {1e-9 0.5 64 0.5 0.015747039556563366 -0.015747039556563366}

test gain_high {levels spread by 1 % give a gain error of +1 %} -body {
    set result [linearity::analyse [ideal_levels [expr {1.01 * $lsb}]] $lsb]
    concat [figures $result gain_error_pct offset_lsb] [largest [dict get $result dnl]]
} -match near -result {1e-9 1.0 0.01 0}

test gain_low {levels squeezed by 2 % give a gain error of -2 %} -body {
    set result [linearity::analyse [ideal_levels [expr {0.98 * $lsb}]] $lsb]
    figures $result gain_error_pct offset_lsb
} -match near -result {1e-9 -2.0 -0.02}

test offset_signs {the first level shifted up and down gives the offset with its sign} -body {
    set up [linearity::analyse [ideal_levels $lsb 0.25] $lsb]
    set down [linearity::analyse [ideal_levels $lsb -0.4] $lsb]
    concat [figures $up offset_lsb gain_error_pct] [figures $down offset_lsb gain_error_pct]
} -match near -result {1e-9 0.25 0 -0.4 0}

test ideal_lsb_argument {offset and gain are taken against the ideal LSB given} -body {
    set levels [ideal_levels 0.01]
    concat [figures [linearity::analyse $levels 0.01] offset_lsb gain_error_pct] \
        [figures [linearity::analyse $levels $lsb] offset_lsb gain_error_pct]
} -match near -result {1e-9 0 0 0.0666666667 6.666666667}

test missing_code {equal levels make a missing code with DNL -1} -body {
    set levels [ideal_levels]
    lset levels 50 [lindex $levels 49]
    set result [linearity::analyse $levels $lsb]
    concat [dict get $result missing] [lrange [dict get $result dnl] 49 50]
} -match near -result {1e-9 50 -1 1}

test missing_first_code {a missing code 1 is found too} -body {
    set levels [ideal_levels]
    lset levels 1 [lindex $levels 0]
    set result [linearity::analyse $levels $lsb]
    concat [dict get $result missing] [lindex [dict get $result dnl] 0]
} -match near -result {1e-9 1 -1}

# TRANSITIONS NOT FOUND
# Levels 1 to 3 lie below the search range and 126 and 127 above it
proc levels_beyond {} {
    set levels [ideal_levels]
    foreach k {1 2 3 126 127} {
        lset levels $k-1 none
    }
    return $levels
}

test none_missing {codes beside a transition that was not found are missing, with DNL -1} -body {
    set result [linearity::analyse [levels_beyond] $lsb]
    concat [dict get $result missing] [figures $result dnl_worst dnl_code dnl_lsb] \
        [lrange [dict get $result dnl] 0 3] [lrange [dict get $result dnl] end-2 end]
} -match near -result {1e-9 1 2 3 125 126 -1 1 1 -1 -1 -1 0 0 -1 -1}

test none_span {the LSB, INL and offset come from the first and last levels found} -body {
    set levels [levels_beyond]
    lset levels 59 [expr {[lindex $levels 59] + 0.2 * $lsb}]
    set result [linearity::analyse $levels $lsb]
    set inl [dict get $result inl]
    list [near_match {1e-9 0.009375 0 0 0.2 60 0} [concat [figures $result lsb offset_lsb gain_error_pct \
        inl_worst inl_code] [lindex $inl 3]]] [lrange $inl 0 2]
} -result {1 {none none none}}

test none_offset {a found transfer shifted by 0.3 LSB reads that offset from its first found level} -body {
    set levels [ideal_levels $lsb 0.3]
    lset levels 0 none
    figures [linearity::analyse $levels $lsb] offset_lsb gain_error_pct
} -match near -result {1e-9 0.3 0}

test none_one_found {a single level found gives no span and fails} -body {
    set levels [lrepeat 127 none]
    lset levels 63 0.6
    catch {linearity::analyse $levels $lsb}
} -result 1

test none_file {unfound transitions at both ends read from a file} -body {
    set path [edit_levels ends.txt 1 {"1 none"}]
    set lines [read_lines $path]
    set lines [lreplace $lines end end "127 none"]
    write_lines $path $lines
    set levels [linearity::read_levels $path]
    list [lindex $levels 0] [lindex $levels 1] [lindex $levels end]
} -result {none 0.01875 none}

test none_script {the script reports a DNL of 1 LSB for unfound transitions} -body {
    set path [file join $scratch ends.txt]
    lassign [run_script $path [file join $cases linearity_codes.txt] 509 $vref] status output
    list $status [regexp -line {^dnl_lsb = 1.0000$} $output] [regexp -line {^missing_codes = 2$} $output]
} -result {0 1 1}

# WORST OF UNEQUAL VALUES
test dnl_positive_first {+0.4 at code 20 before -0.3 at code 90} -body {
    figures [linearity::analyse [widened_levels {20 0.4 60 -0.1 90 -0.3}] $lsb] dnl_worst dnl_code dnl_lsb
} -match near -result {1e-9 0.4 20 0.4}

test dnl_positive_last {-0.3 at code 20 before +0.4 at code 90} -body {
    figures [linearity::analyse [widened_levels {20 -0.3 60 -0.1 90 0.4}] $lsb] dnl_worst dnl_code dnl_lsb
} -match near -result {1e-9 0.4 90 0.4}

test dnl_negative_first {-0.4 at code 20 before +0.3 at code 90} -body {
    figures [linearity::analyse [widened_levels {20 -0.4 60 0.1 90 0.3}] $lsb] dnl_worst dnl_code dnl_lsb
} -match near -result {1e-9 -0.4 20 0.4}

test dnl_negative_last {+0.3 at code 20 before -0.4 at code 90} -body {
    figures [linearity::analyse [widened_levels {20 0.3 60 0.1 90 -0.4}] $lsb] dnl_worst dnl_code dnl_lsb
} -match near -result {1e-9 -0.4 90 0.4}

test inl_positive_first {+0.4 at k 30 before -0.3 at k 100} -body {
    figures [linearity::analyse [shifted_levels {30 0.4 100 -0.3}] $lsb] inl_worst inl_code inl_lsb
} -match near -result {1e-9 0.4 30 0.4}

test inl_positive_last {-0.3 at k 30 before +0.4 at k 100} -body {
    figures [linearity::analyse [shifted_levels {30 -0.3 100 0.4}] $lsb] inl_worst inl_code inl_lsb
} -match near -result {1e-9 0.4 100 0.4}

test inl_negative_first {-0.4 at k 30 before +0.3 at k 100} -body {
    figures [linearity::analyse [shifted_levels {30 -0.4 100 0.3}] $lsb] inl_worst inl_code inl_lsb
} -match near -result {1e-9 -0.4 30 0.4}

test inl_negative_last {+0.3 at k 30 before -0.4 at k 100} -body {
    figures [linearity::analyse [shifted_levels {30 0.3 100 -0.4}] $lsb] inl_worst inl_code inl_lsb
} -match near -result {1e-9 -0.4 100 0.4}

# SPECTRUM AND SNDR
# A sine of 63.5 LSB about code 64 spans codes 0 to 127. Its quantisation noise of 1/12 LSB2
# against 63.5^2/2 LSB2 gives 10 log10(6 * 63.5^2) = 43.84 dB.
test ideal_sine {a 7-bit sine of 509 cycles in 1024 samples reads 43.84 dB} -body {
    linearity::sndr [sine_codes 63.5] 509
} -match near -result {0.5 43.84}

test six_bit_sine {odd codes read one lower, which is a 6-bit quantiser and 6.02 dB less} -body {
    set codes [sine_codes 63.5]
    set even {}
    foreach code $codes {
        lappend even [expr {$code & ~1}]
    }
    expr {[linearity::sndr $codes 509] - [linearity::sndr $even 509]}
} -match near -result {0.3 6.02}

test two_tones {a second tone 20 dB down gives 20 dB, and -20 dB when taken as the signal} -body {
    list [linearity::sndr [two_tones] 509] [linearity::sndr [two_tones] 101]
} -match near -result {1e-6 20 -20}

test wrong_bin {a bin without the sine reads far below zero} -body {
    expr {[linearity::sndr [sine_codes 63.5] 300] < -40}
} -result 1

test spectrum {the spectrum is relative to the signal bin, half the length plus one} -body {
    set spectrum [linearity::spectrum [two_tones] 509]
    list [llength $spectrum] [lindex $spectrum 509] [lindex $spectrum 101] [expr {[lindex $spectrum 300] < -200}]
} -match near -result {1e-6 513 0 -20 1}

test spectrum_file {the spectrum file has a generated comment and a line for each bin 0 to 512} -body {
    set path [file join $scratch spectrum.txt]
    linearity::write_spectrum [two_tones] 509 $path
    set lines [read_lines $path]
    concat [string match "# generated by scripts/linearity.tcl*" [lindex $lines 0]] [llength $lines] \
        [lindex $lines 102] [lindex $lines 510] [lindex [lindex $lines end] 0]
} -match near -result {1e-3 1 514 101 -20 509 0 512}

test enob {43.9 dB is 7.0 bits} -body {
    linearity::enob 43.9
} -match near -result {1e-9 7.0}

test flat_codes {codes that never change hold no signal and fail} -body {
    catch {linearity::sndr [lrepeat 1024 64] 509}
} -result 1

test short_codes {63 codes are too few} -body {
    catch {linearity::sndr [sine_codes 31 31 63] 31}
} -result 1

# FILES
test read_levels {the levels case reads with its comment and blank line} -body {
    set levels [linearity::read_levels [file join $cases linearity_levels.txt]]
    list [llength $levels] [lindex $levels 0] [lindex $levels 40] [lindex $levels end]
} -match near -result {1e-12 127 0.009375 0.3871875 1.190625}

test read_codes {the codes case reads 1024 codes from 0 to 127} -body {
    set codes [linearity::read_codes [file join $cases linearity_codes.txt]]
    list [llength $codes] [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} -result {1024 0 127}

test script_figures {the script prints every figure for the case files} -body {
    lassign [run_script [file join $cases linearity_levels.txt] [file join $cases linearity_codes.txt] 509 $vref] status output
    set figures {}
    foreach line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $status [dict keys $figures] [figures $figures dnl_lsb inl_lsb dnl_worst dnl_code inl_worst inl_code \
        missing_codes offset_lsb gain_error_pct]
} -result {0 {dnl_lsb inl_lsb dnl_worst dnl_code inl_worst inl_code missing_codes offset_lsb gain_error_pct sndr_db enob} {0.3000 0.3000 0.3000 40 0.3000 41 0 0.0000 0.0000}}

test script_sndr {the script's SNDR and ENOB agree} -body {
    lassign [run_script [file join $cases linearity_levels.txt] [file join $cases linearity_codes.txt] 509 $vref] status output
    regexp {sndr_db = (\S+)} $output -> sndr
    regexp {enob = (\S+)} $output -> enob
    list $sndr [expr {$enob - ($sndr - 1.76) / 6.02}]
} -match near -result {0.5 43.84 0}

test profile {the profile has a generated comment and a line for each code 1 to 126} -body {
    set path [file join $scratch profile.txt]
    linearity::write_profile [linearity::analyse [shifted_levels {41 0.3}] $lsb] $path
    set lines [read_lines $path]
    concat [string match "# generated by scripts/linearity.tcl*" [lindex $lines 0]] [llength $lines] \
        [lindex $lines 40] [lindex $lines 41] [lindex $lines end]
} -match near -result {1e-6 1 127 40 0.3 0 41 -0.3 0.3 126 0 0}

# BAD LEVELS
test no_levels {a missing levels file fails} -body {
    levels_error "no levels file*" [file join $scratch absent.txt]
} -result {1 1 1}

test empty_levels {an empty levels file fails} -body {
    levels_error "*holds no levels" [write_lines [file join $scratch empty.txt] {}]
} -result {1 1 1}

test comments_only {a file of comments holds no levels} -body {
    levels_error "*holds no levels" [write_lines [file join $scratch comments.txt] {"# k level_v" ""}]
} -result {1 1 1}

test level_missing {a missing k is named} -body {
    levels_error "*no level for k 17" [edit_levels gap.txt 17 {}]
} -result {1 1 1}

test level_twice {a k given twice is named} -body {
    levels_error "*line 19: k 17 given twice" [edit_levels twice.txt 17 {"17 0.159375" "17 0.159375"}]
} -result {1 1 1}

test level_none_inside {a transition not found between two found ones fails} -body {
    levels_error "*level of k 18 follows k 17, which has none" [edit_levels none.txt 17 {"17 none"}]
} -result {1 1 1}

test level_garbled {a level that is no number fails} -body {
    levels_error "*line 18: level '0.15x' of k 17 is not a number" [edit_levels garbled.txt 17 {"17 0.15x"}]
} -result {1 1 1}

test level_decreasing {a level below the one before fails} -body {
    levels_error "*level of k 17 (0.1 V) is below that of k 16*" [edit_levels decreasing.txt 17 {"17 0.1"}]
} -result {1 1 1}

test level_outside {a k of 128 fails} -body {
    levels_error "*k 128 is outside 1 to 127" [edit_levels outside.txt 127 {"127 1.190625" "128 1.2"}]
} -result {1 1 1}

test level_extra_field {a line with a third field fails} -body {
    levels_error "*line 18: expected 'k level'*" [edit_levels fields.txt 17 {"17 0.159375 0"}]
} -result {1 1 1}

test level_zero_span {levels that are all equal fail} -body {
    catch {linearity::analyse [lrepeat 127 0.6] $lsb}
} -result 1

test level_count {126 levels in memory fail} -body {
    catch {linearity::analyse [lrange [ideal_levels] 1 end] $lsb}
} -result 1

# BAD CODES AND BIN
test no_codes {a missing codes file fails} -body {
    codes_error "no codes file*" [file join $scratch absent.txt]
} -result {1 1 1}

test code_fraction {a code that is no integer fails} -body {
    codes_error "*line 100: '12.5' is not a code" [edit_codes fraction.txt 100 12.5]
} -result {1 1 1}

test code_high {a code of 128 fails} -body {
    codes_error "*line 100: code 128 is outside 0 to 127" [edit_codes high.txt 100 128]
} -result {1 1 1}

test code_negative {a negative code fails} -body {
    codes_error "*line 100: '-1' is not a code" [edit_codes negative.txt 100 -1]
} -result {1 1 1}

test code_blank {a blank line among the codes fails} -body {
    codes_error "*line 100: '' is not a code" [edit_codes blank.txt 100 {{}}]
} -result {1 1 1}

test codes_few {63 codes are too few} -body {
    set path [write_lines [file join $scratch few.txt] [lrange [read_lines [file join $cases linearity_codes.txt]] 0 62]]
    codes_error "*holds 63 codes, at least 64 needed" $path
} -result {1 1 1}

test bad_bins {a bin of 0, 512 or a word fails} -body {
    set levels [file join $cases linearity_levels.txt]
    set codes [file join $cases linearity_codes.txt]
    concat [run_error "signal bin*" $levels $codes 0 $vref] [run_error "signal bin*" $levels $codes 512 $vref] \
        [run_error "signal bin*" $levels $codes abc $vref]
} -result {1 1 1 1 1 1 1 1 1}

test bad_vref {a reference that is no positive number fails} -body {
    set levels [file join $cases linearity_levels.txt]
    set codes [file join $cases linearity_codes.txt]
    concat [run_error "vref*" $levels $codes 509 0] [run_error "vref*" $levels $codes 509 1.2V]
} -result {1 1 1 1 1 1}

test usage {two arguments give the usage line} -body {
    run_error "usage: *" [file join $cases linearity_levels.txt] [file join $cases linearity_codes.txt]
} -result {1 1 1}

cleanupTests
