# The waveform columns are those the convert bench writes with wrdata. levels maps a conversion
# to a planted d0 level in volts, and top_low and top_high are the top-plate extremes to plant.
proc convert_waves {path codes {levels {}} {top_low 0.2} {top_high 1.1} {vddd 1.8}} {
    set channel [open $path w]
    puts $channel " time v(valid) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.top) v(xdut.rst_top)"
    set count [llength $codes]
    set stop [expr {400 + 320 * $count + 80}]
    for {set ns 0} {$ns <= $stop} {incr ns} {
        # valid rises at each code edge, d follows 0.5 ns later
        set valid 0.0
        set code 0
        set index -1
        for {set n 0} {$n < $count} {incr n} {
            set edge [expr {400 + 320 * $n}]
            if {$ns >= $edge && $ns < $edge + 40} {
                set valid $vddd
            }
            if {$ns >= $edge + 1} {
                set code [lindex $codes $n]
                set index $n
            }
        }
        set bits {}
        for {set bit 6} {$bit >= 0} {incr bit -1} {
            set level [expr {(($code >> $bit) & 1) ? $vddd : 0.0}]
            if {$bit == 0 && [dict exists $levels $index]} {
                set level [dict get $levels $index]
            }
            lappend bits $level
        }
        # track windows clamp the top plate; a spike inside one must be ignored
        set phase [expr {($ns - 80) % 320}]
        if {$ns < 80 || $phase < 40} {
            set rst_top $vddd
            set top [expr {$ns == 100 ? 2.5 : 0.6}]
        } else {
            set rst_top 0.0
            set top 0.6
            if {$ns == 1000} { set top $top_low }
            if {$ns == 2100} { set top $top_high }
        }
        puts $channel [format "%.6e %g %s %g %g" [expr {$ns * 1e-9}] $valid [join $bits " "] $top $rst_top]
    }
    close $channel
}
