# The waveform columns are those of the convert bench that the residue reader uses. Each
# conversion is seven {trial residue} pairs, with the residue in volts; partial is a conversion
# cut short by the end of the run. Each level in levels, keyed by conversion and decision,
# replaces the named column at that latch instant.
proc residue_waves {path conversions {partial {}} {levels {}} {vdd 1.8}} {
    set vcm 0.6
    set selects {sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7}
    set channel [open $path w]
    puts $channel " time v(clk) v(vcm) v(xdut.top) v(xdut.rst_top) v(xdut.b6) v(xdut.b5) v(xdut.b4) v(xdut.b3) [join [lmap name $selects {format v(xdut.%s) $name}]]"
    set plan [concat $conversions [list $partial]]
    set stop [expr {80 + 320 * [llength $conversions] + 40 * [llength $partial] + 30}]
    for {set ns 0} {$ns <= $stop} {incr ns} {
        set clk [expr {$ns % 40 < 20 ? $vdd : 0.0}]
        set rst_top $vdd
        set trial 64
        set top $vcm
        set index [expr {($ns - 80) / 320}]
        set clock [expr {(($ns - 80) % 320) / 40}]
        if {$ns >= 80 && $clock > 0 && $index < [llength $plan]} {
            set decisions [lindex $plan $index]
            if {$clock <= [llength $decisions]} {
                set rst_top 0.0
                lassign [lindex $decisions $clock-1] trial residue
                if {$ns % 40 == 19} {
                    set top [expr {$vcm + $residue}]
                }
            }
        }
        set values [dict create clk $clk vcm $vcm top $top rst_top $rst_top]
        foreach name {b6 b5 b4 b3} bit {6 5 4 3} {
            dict set values $name [expr {(($trial >> $bit) & 1) ? $vdd : 0.0}]
        }
        set k 0
        foreach name $selects {
            dict set values $name [expr {($trial & 7) == $k ? $vdd : 0.0}]
            incr k
        }
        set key [list [expr {$index + 1}] $clock]
        if {$ns % 40 == 19 && [dict exists $levels $key]} {
            dict for {name level} [dict get $levels $key] {
                dict set values $name $level
            }
        }
        set row [format %.6e [expr {$ns * 1e-9}]]
        foreach name [concat {clk vcm top rst_top b6 b5 b4 b3} $selects] {
            append row " " [dict get $values $name]
        }
        puts $channel $row
    }
    close $channel
}
