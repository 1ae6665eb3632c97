# Drawing primitives shared by the sheet scripts (cdac_sheet.tcl, rstring_sheet.tcl and
# phases_sheet.tcl), which source this file. Each primitive appends xschem lines to ::lines.

set lines {}
set labels 0

proc emit {text} {
    lappend ::lines $text
}

# A polyline, one segment a corner
proc wire {args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        emit "N $x1 $y1 $x2 $y2 {}"
    }
}

proc note {x y text {size 0.2}} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

# A lab_pin joins nets by name, a lab_wire only names the wire it sits on
proc label {x y net {flip 0} {symbol lab_pin}} {
    emit "C {$symbol.sym} $x $y 0 $flip {name=l[incr ::labels] lab=$net}"
}

proc netname {x y net} {
    label $x $y $net 0 lab_wire
}

# Runs a short wire from a pin and labels its end
proc tie {pin net {dx 30} {dy 0}} {
    lassign $pin x y
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    wire $x $y $x2 $y2
    label $x2 $y2 $net [expr {$dx > 0}]
}

# A kit MOSFET with its size reason beside it, above the device unless below is set.
# Returns the pin positions as a dict of d, g, s and b.
proc mos {kind name width length x y reason {below 0}} {
    emit "C {sky130_fd_pr/$kind.sym} $x $y 0 0 {name=$name
W=$width
L=$length
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$kind
spiceprefix=X
}"
    note [expr {$x + 70}] [expr {$below ? $y + 40 : $y - 55}] $reason 0.16
    set edge [expr {$x + 20}]
    set drain [expr {[string match n* $kind] ? $y - 30 : $y + 30}]
    return [dict create d [list $edge $drain] g [list [expr {$x - 20}] $y] \
        s [list $edge [expr {2 * $y - $drain}]] b [list $edge $y]]
}

# Writes ::lines as an xschem sheet; script names the caller in the error message
proc write_sheet {output script} {
    if {[catch {
        set channel [open $output w]
        fconfigure $channel -translation lf
        puts -nonewline $channel "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        puts $channel [join $::lines \n]
        close $channel
    } message]} {
        puts stderr "$script: cannot write $output: $message"
        exit 1
    }
}
