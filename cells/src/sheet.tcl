#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "sheet: $message"
    exit 1
}

# SHEET STATE
set ports {}
set items {}
set names {}
set next_y 0
set column 0
set band_open 0

set pitch_x 600
set pitch_y 200
set columns 6
set port_x -600
set mos_kinds {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt}
set port_kinds {ipin opin iopin}

# CHECKS
proc check_name {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$what '$name' is not a plain name"
    }
}

proc check_size {name what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name: $what '$value' is not a positive number"
    }
}

proc check_pins {name pins expected} {
    if {[llength $pins] != [llength $expected]} {
        error "$name: [llength $pins] nets given, expected [join $expected { }]"
    }
    foreach net $pins {
        check_name net $net
    }
}

proc check_text {what text} {
    if {[string trim $text] eq ""} {
        error "$what is empty"
    }
    if {[regexp {[{}\\\n]} $text]} {
        error "$what holds braces, backslashes or line breaks"
    }
}

proc claim {name} {
    global names
    check_name instance $name
    if {[dict exists $names $name]} {
        error "instance $name is given twice"
    }
    dict set names $name 1
}

# PLACEMENT
# A group starts a new band of rows under its title. Devices fill a band left to right.
proc group {title} {
    global items next_y column band_open
    check_text "group title" $title
    if {$band_open} {
        incr next_y 360
    }
    lappend items [list title $title 0 [expr {$next_y - 100}]]
    set column 0
    set band_open 1
}

proc place {} {
    global next_y column columns pitch_x pitch_y band_open
    set band_open 1
    if {$column == $columns} {
        incr next_y $pitch_y
        set column 0
    }
    set x [expr {$column * $pitch_x}]
    incr column
    return [list $x $next_y]
}

# DESCRIPTION COMMANDS
proc port {kind net} {
    global ports port_kinds
    if {$kind ni $port_kinds} {
        error "unknown port kind '$kind', expected one of [join $port_kinds {, }]"
    }
    check_name port $net
    foreach entry $ports {
        if {[lindex $entry 1] eq $net} {
            error "port $net is given twice"
        }
    }
    lappend ports [list $kind $net]
}

proc add_device {type kind name width length pins reason pin_names} {
    global items
    claim $name
    check_size $name W $width
    check_size $name L $length
    check_pins $name $pins $pin_names
    check_text "size reason of $name" $reason
    lappend items [list $type $kind $name $width $length $pins $reason {*}[place]]
}

proc mos {kind name width length pins reason} {
    global mos_kinds
    if {$kind ni $mos_kinds} {
        error "unknown MOSFET kind '$kind', expected one of [join $mos_kinds {, }]"
    }
    add_device mos $kind $name $width $length $pins $reason {drain gate source bulk}
}

proc mim {name width length pins reason} {
    add_device mim cap_mim_m3_1 $name $width $length $pins $reason {top bottom}
}

proc resistor {name width length pins reason} {
    add_device resistor res_high_po $name $width $length $pins $reason {plus minus body}
}

# XSCHEM TEXT
# Labels sit exactly on the kit symbols' pin coordinates, so no wires are drawn.
proc label {name pin x y net side} {
    set flip [expr {$side eq "right" ? 1 : 0}]
    return "C {lab_pin.sym} $x $y 0 $flip {name=l_${name}_$pin lab=$net}"
}

proc note {x y text {size 0.2}} {
    return "T {$text} $x $y 0 0 $size $size {}"
}

proc mos_lines {kind name width length pins reason x y} {
    lassign $pins drain gate source bulk
    set lines [list "C {sky130_fd_pr/$kind.sym} $x $y 0 0 {name=$name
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
}"]
    set drain_y [expr {[string match n* $kind] ? $y - 30 : $y + 30}]
    set source_y [expr {2 * $y - $drain_y}]
    set right [expr {$x + 20}]
    lappend lines [label $name d $right $drain_y $drain right]
    lappend lines [label $name g [expr {$x - 20}] $y $gate left]
    lappend lines [label $name s $right $source_y $source right]
    lappend lines [label $name b $right $y $bulk right]
    lappend lines [note [expr {$x + 180}] [expr {$y - 10}] $reason]
    return $lines
}

proc mim_lines {kind name width length pins reason x y} {
    lassign $pins top bottom
    set lines [list "C {sky130_fd_pr/$kind.sym} $x $y 0 0 {name=$name model=$kind W=$width L=$length MF=1 spiceprefix=X}"]
    lappend lines [label $name c0 $x [expr {$y - 30}] $top right]
    lappend lines [label $name c1 $x [expr {$y + 30}] $bottom right]
    lappend lines [note [expr {$x + 180}] [expr {$y - 10}] $reason]
    return $lines
}

proc resistor_lines {kind name width length pins reason x y} {
    lassign $pins plus minus body
    set lines [list "C {sky130_fd_pr/$kind.sym} $x $y 0 0 {name=$name
W=$width
L=$length
model=$kind
spiceprefix=X
mult=1}"]
    lappend lines [label $name p $x [expr {$y - 30}] $plus right]
    lappend lines [label $name m $x [expr {$y + 30}] $minus right]
    lappend lines [label $name b [expr {$x - 20}] $y $body left]
    lappend lines [note [expr {$x + 180}] [expr {$y - 10}] $reason]
    return $lines
}

proc sheet_text {cell} {
    global ports items port_x
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines [note $port_x -300 "Generated by cells/src/sheet.tcl from cells/src/$cell.tcl. Edit that description, not this sheet, and run make schematics." 0.4]

    # xschem writes the subcircuit ports in file order
    set y 0
    foreach entry $ports {
        lassign $entry kind net
        lappend lines "C {$kind.sym} $port_x $y 0 0 {name=p_$net lab=$net}"
        incr y 40
    }

    foreach entry $items {
        set type [lindex $entry 0]
        if {$type eq "title"} {
            lassign $entry - title x y
            lappend lines [note [expr {$x - 100}] $y $title 0.4]
        } else {
            lappend lines {*}[${type}_lines {*}[lrange $entry 1 end]]
        }
    }
    return [join $lines \n]\n
}

# MAIN
if {$argc != 2} {
    puts stderr "usage: tclsh cells/src/sheet.tcl cells/src/NAME.tcl OUTPUT.sch"
    exit 2
}
lassign $argv source output
set cell [file rootname [file tail $source]]

if {![file isfile $source] || ![file readable $source]} {
    fail "cannot read $source"
}

# The description runs in an interpreter of its own, so it cannot reach the writer state
interp create description
foreach command {port mos mim resistor group} {
    interp alias description $command {} $command
}
if {[catch {description eval [list source $source]} message]} {
    regsub {^invalid command name "(.*)"$} $message {unknown device kind or command '\1'} message
    set where $source
    if {[regexp {\(file "[^"]*" line (\d+)\)} [description eval {set errorInfo}] -> line]} {
        append where " line $line"
    }
    fail "$where: $message"
}
if {[llength $ports] == 0} {
    fail "$source declares no port"
}

if {[catch {
    set channel [open $output w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [sheet_text $cell]
    close $channel
} message]} {
    fail "cannot write $output: $message"
}
