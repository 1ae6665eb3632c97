package require tcltest
namespace import ::tcltest::*

set scripts [lsort [glob -nocomplain cells/*_sheet.tcl]]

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

# Runs a sheet script and returns its exit code and stderr
proc run_script {script args} {
    set code 0
    set message ""
    if {[catch {exec [info nameofexecutable] $script {*}$args} message options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    return [list $code [string trim $message]]
}

test schematics-0 {the sheet scripts are found} -body {
    expr {[llength $scripts] > 0}
} -result 1

# COMMITTED SHEETS
foreach script $scripts {
    set cell [string map {_sheet.tcl {}} [file tail $script]]
    test schematics-1.$cell "cells/$cell.sch equals a fresh run of $script" -body {
        set output [scratch_path $cell.sch]
        lassign [run_script $script $output] code message
        set same [expr {[file exists $output] && [slurp $output] eq [slurp cells/$cell.sch]}]
        file delete $output
        list $code $message $same
    } -result {0 {} 1}
}

# REFUSED RUNS
foreach script $scripts {
    set cell [string map {_sheet.tcl {}} [file tail $script]]

    test schematics-2.$cell.none "$script without an output" -body {
        lassign [run_script $script] code message
        list $code [string match usage:* $message]
    } -result {2 1}

    test schematics-2.$cell.extra "$script with two outputs" -body {
        set first [scratch_path a.sch]
        set second [scratch_path b.sch]
        lassign [run_script $script $first $second] code message
        list $code [string match usage:* $message] [file exists $first] [file exists $second]
    } -result {2 1 0 0}

    test schematics-2.$cell.name "$script with an output that is no sheet" -body {
        set output [scratch_path $cell.spice]
        lassign [run_script $script $output] code message
        list $code [string match usage:* $message] [file exists $output]
    } -result {2 1 0}

    test schematics-2.$cell.unwritable "$script into a missing folder" -body {
        set output [file join [scratch_path folder] $cell.sch]
        lassign [run_script $script $output] code message
        list $code [string match "*cannot write*" $message] [file exists $output]
    } -result {1 1 0}
}

cleanupTests
