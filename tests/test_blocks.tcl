package require tcltest
namespace import ::tcltest::*

source scripts/blocks.tcl

set vref 1.2
set lsb [expr {$vref / 128.0}]

# Block-run figures of an ideal converter, with alpha 0.85 and taps at k vref / 8
proc ideal_runs {} {
    set weights [dict create alpha 0.85 offset_dac_lsb 0 bt_zero_v 0 bt_top_v 1.05]
    foreach key {b6 b5 b4 b3 tap1 tap2 tap3 tap4 tap5 tap6 tap7} {
        dict set weights error_${key}_lsb 0
    }
    set track [dict create]
    foreach key {tau_0_ns tau_mid_ns tau_075_ns tau_085_ns tau_095_ns tau_top_ns} value {3 3.2 3.4 3.7 3.6 3.4} {
        dict set track $key $value
    }
    return [dict create weights $weights offset [dict create offset_mv 0 pedestal_mv 0] \
        noise [dict create noise_mv 0.34] track $track]
}

proc near {value expected {tolerance 1e-12}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Threshold of a pattern in the model: dac_offset + vref sum(weight b) + weight_t tap(k)
proc threshold {parameters bits tap} {
    set level [dict get $parameters dac_offset]
    foreach bit {6 5 4 3} value $bits {
        set level [expr {$level + $value * [dict get $parameters vref] * [dict get $parameters weight_b$bit]}]
    }
    return [expr {$level + [dict get $parameters weight_t] * [dict get $parameters tap$tap]}]
}

# IDEAL
test ideal-weights {an ideal deck gives binary weights and a 1/16 termination} -body {
    set p [blocks::convert [ideal_runs] $vref 0.6]
    list [near [dict get $p weight_b6] 0.5] [near [dict get $p weight_b3] 0.0625] \
        [near [dict get $p weight_t] [expr {1.0 / 16}] 1e-12] [near [dict get $p dac_offset] 0]
} -result {1 1 1 1}

test ideal-thresholds {every pattern's threshold is its nominal level} -body {
    set p [blocks::convert [ideal_runs] $vref 0.6]
    list [near [threshold $p {1 0 0 0} 0] [expr {64 * $lsb}] 1e-12] \
        [near [threshold $p {0 1 1 1} 7] [expr {63 * $lsb}] 1e-12] \
        [near [threshold $p {0 0 0 0} 3] [expr {3 * $lsb}] 1e-12]
} -result {1 1 1}

# KNOWN ERRORS
test bit-error {b6 heavy by 0.3 LSB moves only its own threshold, upward} -body {
    set runs [ideal_runs]
    dict set runs weights error_b6_lsb 0.3
    set p [blocks::convert $runs $vref 0.6]
    list [near [threshold $p {1 0 0 0} 0] [expr {64.3 * $lsb}] 1e-12] \
        [near [threshold $p {0 1 0 0} 0] [expr {32 * $lsb}] 1e-12]
} -result {1 1}

test tap-error {tap 3 step short by 0.2 LSB lowers taps 3 to 7 by 0.2 LSB} -body {
    set runs [ideal_runs]
    dict set runs weights error_tap3_lsb -0.2
    set p [blocks::convert $runs $vref 0.6]
    list [near [threshold $p {0 0 0 0} 2] [expr {2 * $lsb}] 1e-12] \
        [near [threshold $p {0 0 0 0} 3] [expr {2.8 * $lsb}] 1e-12] \
        [near [threshold $p {0 0 0 0} 7] [expr {6.8 * $lsb}] 1e-12]
} -result {1 1 1}

test dac-offset {a DAC offset and a tap-0 voltage keep the all-zero level} -body {
    set runs [ideal_runs]
    dict set runs weights offset_dac_lsb -0.05
    dict set runs weights bt_zero_v 0.0001
    dict set runs weights bt_top_v 1.0501
    set p [blocks::convert $runs $vref 0.6]
    list [near [threshold $p {0 0 0 0} 0] [expr {-0.05 * $lsb}] 1e-12] \
        [near [threshold $p {1 0 0 0} 7] [expr {70.95 * $lsb}] 1e-12]
} -result {1 1}

test offset-pedestal {the pedestal is taken out of the offset bench's figure, referred by alpha} -body {
    set runs [ideal_runs]
    dict set runs offset [dict create offset_mv 0.53 pedestal_mv -0.41]
    set p [blocks::convert $runs $vref 0.6]
    near [dict get $p offset] [expr {(0.53 - 0.41 / 0.85) * 1e-3}] 1e-15
} -result 1

test noise-alpha {noise is referred to vin by dividing by alpha} -body {
    set p [blocks::convert [ideal_runs] $vref 0.6]
    near [dict get $p noise_sigma] [expr {0.34e-3 / 0.85}] 1e-15
} -result 1

test lag-table {lags keep their order of vin and are in seconds} -body {
    set p [blocks::convert [ideal_runs] $vref 0.6]
    list [dict get $p lag_level3] [near [dict get $p lag3] 3.7e-9 1e-20] [near [dict get $p lag5] 3.4e-9 1e-20]
} -result {0.85 1 1}

# MISSING OR GARBLED FIGURES
test missing-figure {a weights run without bt_top_v fails} -body {
    set runs [ideal_runs]
    dict unset runs weights bt_top_v
    blocks::convert $runs $vref 0.6
} -returnCodes error -match glob -result {*weights printed no bt_top_v*}

test missing-run {no track run fails} -body {
    set runs [ideal_runs]
    dict unset runs track
    blocks::convert $runs $vref 0.6
} -returnCodes error -match glob -result {*no track run*}

test flat-string {a string whose bt does not rise fails} -body {
    set runs [ideal_runs]
    dict set runs weights bt_top_v 0
    blocks::convert $runs $vref 0.6
} -returnCodes error -match glob -result {*does not rise*}

test bad-alpha {an alpha above 1 fails} -body {
    set runs [ideal_runs]
    dict set runs weights alpha 1.7
    blocks::convert $runs $vref 0.6
} -returnCodes error -match glob -result {*alpha*}

# CODE DIFFERENCES
test difference-orders {the largest difference wins in either order} -body {
    list [blocks::worst_difference {10 20 30} {12 19 30}] [blocks::worst_difference {10 20 30} {11 22 30}] \
        [blocks::worst_difference {12 19 30} {10 20 30}]
} -result {2 2 2}

test difference-none {equal codes give 0} -body {
    blocks::worst_difference {0 127 64} {0 127 64}
} -result 0

test difference-length {unequal lengths fail} -body {
    blocks::worst_difference {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 codes against 2*}

test difference-garbled {a code that isn't an integer of 0 to 127 fails} -body {
    list [catch {blocks::worst_difference {1 x} {1 2}}] [catch {blocks::worst_difference {1 128} {1 2}}] \
        [catch {blocks::worst_difference {} {}}]
} -result {1 1 1}

cleanupTests
