# Block runs shared by the model and agree benches. Each run is a project deck with the sign-off
# header, the cells of this corner and sample, and the kit's standard cells included ahead of it.

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable errors {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|Undefined parameter|failed!}
}

# An uncaught error stops the bench's tclsh with exit status 1
proc blocks::fail {message} {
    return -code error "blocks: $message"
}

proc blocks::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

proc blocks::kit_cells {} {
    set path [setting PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {![file readable $path]} {
        fail "cannot read the kit's cell netlist $path"
    }
    return $path
}

# Writes DIR/NAME.sp from a project deck and returns its path
proc blocks::deck {deck name {substitutions {}}} {
    variable root
    set folder [setting SIGNOFF_DIR]
    set source [file join $root $deck]
    if {![file readable $source]} {
        fail "cannot read $deck"
    }
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel

    set body [string map $substitutions [join [lrange $lines 1 end] \n]]
    set text "* $name at [setting SIGNOFF_CORNER], from $deck\n"
    append text ".include \"[setting SIGNOFF_HEADER]\"\n"
    append text ".include \"[setting SIGNOFF_NETLIST]\"\n"
    append text ".include \"[kit_cells]\"\n"
    append text $body
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs a deck in ngspice and returns its printed figures as a dict
proc blocks::simulate {deck name {substitutions {}}} {
    variable errors
    set path [deck $deck $name $substitutions]
    set folder [file dirname $path]
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$path' > '$log' 2>&1"} message]
    if {$status} {
        fail "ngspice stopped on $name ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase $errors $line]} {
            fail "$name: [string trim $line]; see $log"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc blocks::figure {figures key run} {
    if {![dict exists $figures $key]} {
        fail "$run printed no $key"
    }
    return [dict get $figures $key]
}

# WEIGHTS, OFFSET, SAMPLING LAG AND NOISE
# Runs the blocks of this corner and sample and returns the model's parameters
proc blocks::parameters {} {
    set runs [dict create]
    dict set runs weights [simulate benches/weights.sp weights]
    dict set runs offset [simulate benches/offset.sp offset]
    dict set runs noise [simulate benches/noise.sp noise]
    dict set runs track [simulate benches/track.sp track]
    return [convert $runs [setting SIGNOFF_VREF] [setting SIGNOFF_VCM]]
}

# Turns the block runs' figures into the model's parameters
proc blocks::convert {runs vref vcm} {
    set lsb [expr {$vref / 128.0}]
    foreach run {weights offset noise track} {
        if {![dict exists $runs $run]} {
            fail "no $run run"
        }
    }

    set weights [dict get $runs weights]
    foreach key {alpha offset_dac_lsb error_b6_lsb error_b5_lsb error_b4_lsb error_b3_lsb
                 error_tap1_lsb error_tap2_lsb error_tap3_lsb error_tap4_lsb error_tap5_lsb
                 error_tap6_lsb error_tap7_lsb bt_zero_v bt_top_v} {
        set $key [figure $weights $key weights]
    }
    if {$alpha <= 0 || $alpha > 1} {
        fail "weights: alpha $alpha is outside 0 to 1"
    }

    # Levels are the vin that returns the top plate to vcm at the latch instant
    set zero [expr {$offset_dac_lsb * $lsb}]
    set result [dict create vref $vref vcm $vcm alpha $alpha]
    foreach bit {6 5 4 3} {
        set nominal [expr {1 << $bit}]
        set error [set error_b${bit}_lsb]
        dict set result weight_b$bit [expr {($nominal + $error) * $lsb / $vref}]
    }
    set level(0) 0.0
    for {set k 1} {$k < 8} {incr k} {
        set level($k) [expr {$level([expr {$k - 1}]) + (1 + [set error_tap${k}_lsb]) * $lsb}]
    }

    # The termination weight comes from the top tap, where bt swings most. Every other tap is
    # the bt voltage that gives its measured level, so the model's levels equal the deck's.
    set swing [expr {$bt_top_v - $bt_zero_v}]
    if {$swing <= 0 || $level(7) <= 0} {
        fail "weights: bt or the level does not rise from tap 0 to tap 7"
    }
    set weight_t [expr {$level(7) / $swing}]
    dict set result weight_t $weight_t
    dict set result dac_offset [expr {$zero - $weight_t * $bt_zero_v}]
    for {set k 0} {$k < 8} {incr k} {
        dict set result tap$k [expr {$bt_zero_v + $level($k) / $weight_t}]
    }

    # The offset bench's trial includes the reset pedestal, which the weights deck's level of
    # the all-zero pattern holds already, so the pedestal is taken back out.
    set offset [dict get $runs offset]
    set offset_mv [figure $offset offset_mv offset]
    set pedestal_mv [figure $offset pedestal_mv offset]
    dict set result offset [expr {($offset_mv + $pedestal_mv / $alpha) * 1e-3}]

    set noise_mv [figure [dict get $runs noise] noise_mv noise]
    if {$noise_mv < 0} {
        fail "noise: negative noise $noise_mv mV"
    }
    dict set result noise_sigma [expr {$noise_mv / $alpha * 1e-3}]

    set track [dict get $runs track]
    set points {tau_0_ns 0.02 tau_mid_ns 0.6 tau_075_ns 0.75 tau_085_ns 0.85 tau_095_ns 0.95 tau_top_ns 1.2}
    set index 0
    foreach {key vin} $points {
        set tau [figure $track $key track]
        if {$tau < 0} {
            fail "track: negative $key"
        }
        dict set result lag_level$index $vin
        dict set result lag$index [expr {$tau * 1e-9}]
        incr index
    }

    dict set result .noise_mv $noise_mv
    dict set result .pedestal_mv $pedestal_mv
    dict set result .offset_mv $offset_mv
    return $result
}

# Largest code difference of two equal-length lists of codes
proc blocks::worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        fail "[llength $first] codes against [llength $second]"
    }
    set worst 0
    foreach one $first other $second {
        if {![string is integer -strict $one] || ![string is integer -strict $other]
                || $one < 0 || $one > 127 || $other < 0 || $other > 127} {
            fail "unreadable code '$one' or '$other'"
        }
        set difference [expr {abs($one - $other)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# Writes the parameters that the model reads, one "name value" a line
proc blocks::write_parameters {parameters path} {
    set channel [open $path w]
    dict for {name value} $parameters {
        if {[string index $name 0] eq "."} continue
        puts $channel [format "%s %.12g" $name $value]
    }
    close $channel
}

# Compiles the model with its testbench and runs vvp with the given plusargs
proc blocks::model {arguments} {
    variable root
    set folder [setting SIGNOFF_DIR]
    set binary [file join $folder model.vvp]
    set sources [list $root/rtl/sar_logic.sv $root/model/datsplice_model.sv $root/model/model_tb.sv]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        fail "iverilog: $message"
    }
    set log [file join $folder model.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && vvp -n '$binary' $arguments > '$log' 2>&1"} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^(FATAL|ERROR|VVP ERROR)|Error:} $text]} {
        fail "vvp: [string trim $text]"
    }
}
