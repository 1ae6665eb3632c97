package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts model_bench.tcl]
source [file join $root scripts residue.tcl]
set scratch [makeDirectory model_runs]
set vref 1.2
set lsb [expr {$vref / 128}]

# COMPILE AND RUN
proc compile {folder model} {
    global root
    file mkdir $folder
    set binary [file join $folder model.vvp]
    exec iverilog -g2012 -o $binary $root/rtl/sar_logic.sv $model $root/model/model_tb.sv 2>@1
    return $binary
}

proc simulate {binary args} {
    exec -ignorestderr vvp -n $binary {*}$args 2>@1
}

# Transition levels of a parameter case, in volts
proc levels {binary case} {
    global cases
    set path [file join [file dirname $binary] $case.levels]
    simulate $binary +params=[file join $cases $case.txt] +levels=$path
    linearity::read_levels $path
}

# Levels given by hand in LSB, as k level pairs; returns the ones the model misses
proc level_check {levels expected} {
    global lsb
    set wrong {}
    foreach {k level} $expected {
        set found [expr {[lindex $levels $k-1] / $lsb}]
        if {abs($found - $level) > 1e-4} {
            lappend wrong [format "T%d = %.5f, not %s" $k $found $level]
        }
    }
    return $wrong
}

# Message of a run that must stop, or a note that it did not
proc failure {binary case} {
    global cases
    if {[catch {simulate $binary +params=[file join $cases $case.txt] +levels=[file join [file dirname $binary] $case.levels]} message]} {
        return $message
    }
    return "no failure"
}

set project [compile [file join $scratch project] [file join $root model datsplice_model.sv]]

# HAND LEVELS
# T(k) = dac_offset + weights of the bits of k + the tap step of k less the offset, all in LSB
# referred to vin. alpha divides out, because the offset is referred to vin too.
set high_levels {1 0.8 63 62.8 64 64.1 127 127.1}

test ideal_levels {the ideal case has its transitions at whole LSB} -body {
    level_check [levels $project model_ideal] {1 1 8 8 63 63 64 64 127 127}
} -result {}

test positive_errors {a pedestal of +0.1 LSB, b6 heavy by 0.3 LSB and an offset of +0.3 LSB} -body {
    level_check [levels $project model_errors_high] $high_levels
} -result {}

test negative_errors {a pedestal of -0.2 LSB, b5 light by 0.4 LSB, tap 5 low by 0.4 LSB and an offset of -0.25 LSB} -body {
    level_check [levels $project model_errors_low] {1 1.05 5 4.65 31 31.05 32 31.65 37 36.25 64 64.05 127 126.65}
} -result {}

test alpha_errors {the positive errors with alpha 0.8 give the same levels} -body {
    level_check [levels $project model_errors_alpha] $high_levels
} -result {}

# NOISE
# The model draws its noise at every decision, which reads about 0.5 dB better than the same
# sigma at the input, because an early wrong decision pre-empts a later one. The case has alpha
# 0.7, so noise left unreferred to vin would read 2.7 dB low.
test noise_sndr {0.5 LSB of noise gives the SNDR of that noise and the quantisation noise} -body {
    global cases
    set path [file join $scratch project noise_codes.txt]
    simulate $project +params=[file join $cases model_noise.txt] +sine=$path +seed=1
    set sndr [linearity::sndr [linearity::read_codes $path] 509]
    set amplitude [expr {0.59 / $lsb}]
    set expected [expr {10 * log10($amplitude * $amplitude / 2 / (1 / 12.0 + 0.5 * 0.5))}]
    expr {abs($sndr - $expected) < 1.0}
} -result 1

# PARAMETER FILES
test duplicate_name {a name given twice fails, though the file holds 31 lines} -body {
    string match "*tap2 is given twice*" [failure $project model_duplicate]
} -result 1

test missing_name {a file without lag5 fails} -body {
    string match "*gives no lag5*" [failure $project model_missing]
} -result 1

# PLANTED OFFSET SIGN
test offset_sign {the model with its offset sign flipped fails the level check} -body {
    set copy [file join $scratch patched]
    file mkdir [file join $copy model]
    file copy -force [file join $root model datsplice_model.sv] [file join $copy model]
    exec patch -p1 -d $copy -i [file join $cases model_offset_sign.patch]
    set patched [compile $copy [file join $copy model datsplice_model.sv]]
    list [llength [level_check [levels $patched model_errors_high] $high_levels]] \
        [llength [level_check [levels $project model_errors_high] $high_levels]]
} -result {4 0}

# MISSING CODES
test missing_code {b6 light by 1.5 LSB misses code 63, a failing sample with DNL 1} -body {
    set transfer [linearity::analyse [levels $project model_missing_code] $lsb]
    set figures [transfer_figures $transfer 0.5]
    list [dict get $transfer missing] [dict get $transfer dnl_worst] [lrange $figures 0 1]
} -result {63 -1.0 {{dnl_ok = 0} {dnl_lsb = 1.00000}}}

test codes_beyond_range {a pedestal of -0.15 V puts levels 1 to 5 below the search, a failing sample} -body {
    set levels [levels $project model_beyond_range]
    set transfer [linearity::analyse $levels $lsb]
    list [lrange $levels 0 4] [format %.6f [lindex $levels 5]] [dict get $transfer missing] \
        [lrange [transfer_figures $transfer 0.5] 0 1]
} -result {{none none none none none} -0.093750 {1 2 3 4 5} {{dnl_ok = 0} {dnl_lsb = 1.00000}}}

# RESIDUES
# With alpha 0.8 the residue of trial t is 0.8 (T(t) + 0.3 LSB - vin) in the positive case
test residues {the testbench writes each decision's trial code and top-plate residue} -body {
    global cases
    set folder [file join $scratch project]
    set channel [open [file join $folder inputs.txt] w]
    puts $channel [expr {9.5 * $lsb}]
    puts $channel [expr {100.5 * $lsb}]
    close $channel
    simulate $project +params=[file join $cases model_errors_alpha.txt] +inputs=[file join $folder inputs.txt] \
        +codes=[file join $folder codes.txt] +residues=[file join $folder residues.txt]
    set decisions [residue::read_model [file join $folder residues.txt]]
    set summary {}
    foreach index {0 6 7 13} {
        lassign [lindex $decisions $index] conversion decision trial value
        lappend summary $conversion $decision $trial [format %.4f [expr {$value / 0.8 / $lsb}]]
    }
    list [llength $decisions] $summary
} -result {14 {1 1 64 54.9000 1 7 9 -0.4000 2 1 64 -36.1000 2 7 101 0.9000}}

cleanupTests
