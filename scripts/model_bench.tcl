set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts blocks.tcl]
source [file join $root scripts linearity.tcl]

set samples 1024
set cycles 509
set amplitude 0.59
set dnl_bound 0.5

# TRANSFER FIGURES
# A missing code reads DNL -1, so its sample fails the DNL bound like any other.
proc transfer_figures {transfer bound} {
    set dnl [dict get $transfer dnl_lsb]
    set lines {}
    lappend lines "dnl_ok = [expr {$dnl <= $bound ? 1 : 0}]"
    lappend lines [format "dnl_lsb = %.5f" $dnl]
    lappend lines [format "inl_lsb = %.5f" [dict get $transfer inl_lsb]]
    lappend lines "dnl_code = [dict get $transfer dnl_code]"
    lappend lines "inl_code = [dict get $transfer inl_code]"
    lappend lines "missing_codes = [llength [dict get $transfer missing]]"
    return $lines
}

proc main {} {
    global root samples cycles amplitude dnl_bound env

    # BLOCK RUNS
    set folder [blocks::setting SIGNOFF_DIR]
    set parameters [blocks::parameters]
    blocks::write_parameters $parameters [file join $folder parameters.txt]
    set lsb [expr {[dict get $parameters vref] / 128.0}]

    # MODEL
    # Noise draws repeat for a given sample, so every run is reproducible.
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        set seed $env(SIGNOFF_SEED)
    }
    blocks::model "+params=parameters.txt +levels=levels.txt +sine=codes.txt +seed=$seed\
        +samples=$samples +cycles=$cycles +amplitude=$amplitude"

    # LINEARITY AND SPECTRUM
    if {[catch {
        set levels [linearity::read_levels [file join $folder levels.txt]]
        set transfer [linearity::analyse $levels $lsb]
        linearity::write_profile $transfer [file join $folder profile.txt]
        set codes [linearity::read_codes [file join $folder codes.txt]]
        set sndr [linearity::sndr $codes $cycles]
        linearity::write_spectrum $codes $cycles [file join $folder spectrum.txt]
    } message]} {
        blocks::fail "linearity: $message"
    }

    # FIGURES
    puts [join [transfer_figures $transfer $dnl_bound] \n]
    puts [format "sndr_db = %.3f" $sndr]
    puts [format "enob = %.3f" [linearity::enob $sndr]]
    # The first transition's shift, signed as the offset bench signs it: positive reads high
    puts [format "offset_lsb = %.4f" [expr {-[dict get $transfer offset_lsb]}]]
    puts [format "gain_error_pct = %.4f" [dict get $transfer gain_error_pct]]
    puts [format "comparator_offset_lsb = %.4f" [expr {[dict get $parameters offset] / $lsb}]]
    puts [format "alpha = %.4f" [dict get $parameters alpha]]
    puts "noise: estimate from .noise of the preamplifier, with the latch's own noise left out"
    puts [format "noise_mv = %.4f" [dict get $parameters .noise_mv]]
    puts [format "noise_lsb = %.4f" [expr {[dict get $parameters noise_sigma] / $lsb}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}
