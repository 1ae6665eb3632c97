# Waveform files that ngspice's wrdata writes with set wr_singlescale and set wr_vecnames

namespace eval waves {}

proc waves::is_real {word} {
    return [expr {[string is double -strict $word] && $word == $word && abs($word) < 1e300}]
}

# Returns a dict of the wanted columns' positions (key column) and the rows (key rows). A name
# is found as it stands, or as the last part of a hierarchical name (xdut.top for top).
proc waves::read {path wanted} {
    if {![file isfile $path] || ![file readable $path] || [file size $path] == 0} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set header [regsub -all {v\(([^)]*)\)} [string tolower [lindex $lines 0]] {\1}]
    set column [dict create]
    foreach name $wanted {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            set position [lsearch -glob $header "*.$name"]
        }
        if {$position < 0} {
            error "$path has no column $name in its header"
        }
        dict set column $name $position
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "$path line $number has [llength $line] fields, the header [llength $header]"
        }
        foreach word $line {
            if {![is_real $word]} {
                error "$path line $number holds '$word', which is no number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return [dict create column $column rows $rows]
}
