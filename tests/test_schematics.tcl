package require tcltest
namespace import ::tcltest::*

set writer cells/src/sheet.tcl
set cells {cdac rstring bias preamp latch phases}

proc scratch_path {suffix} {
    set channel [file tempfile path $suffix]
    close $channel
    file delete $path
    return $path
}

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Runs the writer and returns {exit code, stderr, whether an output file was left}
proc write_sheet {description} {
    set output [scratch_path sheet.sch]
    set code 0
    set message ""
    if {[catch {exec [info nameofexecutable] $::writer $description $output} message options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    set written [file exists $output]
    return [list $code [string trim $message] $written $output]
}

proc description {text} {
    set path [scratch_path description.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# COMMITTED SHEETS
foreach cell $cells {
    test schematics-1.$cell "cells/$cell.sch equals a fresh run of its description" -body {
        lassign [write_sheet cells/src/$cell.tcl] code message written output
        set same [expr {$written && [slurp $output] eq [slurp cells/$cell.sch]}]
        file delete $output
        list $code $message $same
    } -result {0 {} 1}
}

# REFUSED DESCRIPTIONS
test schematics-2.1 {unknown MOSFET kind} -body {
    set path [description "port ipin a\nport iopin vss\nmos nfet_01v8_hvt M1 0.42 0.15 {a a vss vss} {minimum}\n"]
    lassign [write_sheet $path] code message written
    file delete $path
    list $code [regexp {line 3: unknown MOSFET kind 'nfet_01v8_hvt'} $message] $written
} -result {1 1 0}

test schematics-2.2 {unknown device command} -body {
    set path [description "port ipin a\ndiode D1 {a vss} {clamp}\n"]
    lassign [write_sheet $path] code message written
    file delete $path
    list $code [regexp {line 2: unknown device kind or command 'diode'} $message] $written
} -result {1 1 0}

test schematics-2.3 {missing description} -body {
    lassign [write_sheet cells/src/absent.tcl] code message written
    list $code [regexp {cannot read cells/src/absent\.tcl} $message] $written
} -result {1 1 0}

test schematics-2.4 {instance given twice} -body {
    set path [description "port ipin a\nmim C1 3 3 {a vss} {unit}\nmim C1 3 3 {a vss} {unit}\n"]
    lassign [write_sheet $path] code message written
    file delete $path
    list $code [regexp {line 3: instance C1 is given twice} $message] $written
} -result {1 1 0}

cleanupTests
