set config crossings/crossings.toml
set benches {comparator dac_settle track startup phases weights sampling}
set output doc/crossings.md

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set data [read $channel]
    close $channel
    return $data
}

# CORNERS
# Each [[corner]] block of the configuration gives its name, process, supply, temperature and passives.
set corners {}
set block ""
foreach line [split [slurp $config] \n] {
    if {[regexp {^\s*\[\[(\w+)\]\]} $line -> block]} {
        continue
    }
    if {$block ne "corner"} {
        continue
    }
    if {[regexp {^\s*(name|process|vdd|temp|res|cap)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
        if {$key eq "name"} {
            lappend corners $value
        }
        set setting([lindex $corners end],$key) $value
    }
}
if {[llength $corners] == 0} {
    fail "no corners in $config"
}

# RUNS
set jobs [expr {[llength $benches] < 8 ? [llength $benches] : 8}]
set order {}
foreach corner $corners {
    set folder build/crossings/$corner
    set log build/crossings/$corner.log
    file delete -force $folder
    file mkdir build/crossings
    puts "crossings: $corner"
    set status [catch {exec signoff sim $config {*}$benches --corner $corner -j $jobs --out $folder \
        > $log 2>@1}]
    set table $folder/spec/table.md
    if {![file isfile $table]} {
        fail "signoff sim left no table at $corner (exit status $status), see $log"
    }
    foreach line [split [slurp $table] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8 || [lindex $cells 0] in {Row ---}} {
            continue
        }
        lassign $cells row limit worst unit where least greatest state
        if {$row ni $order} {
            lappend order $row
            set limits($row) "$limit $unit"
        }
        set result($row,$corner) [list $worst $state]
    }
}

# TABLE
set commit [string trim [exec git rev-parse --short HEAD]]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set text "# Crossings\n\n"
append text "Written by `make crossings` (scripts/crossings.tcl) on $date at commit $commit. "
set drawn [regexp -all -inline {layout = "build/layout/([a-z_]+)\.gds"} [slurp $config]]
set drawn [dict values $drawn]
if {[llength $drawn] == 0} {
    fail "no drawn block in $config"
}
append text "Every figure comes from the extractions of the drawn blocks [join $drawn {, }] (build/layout), with the register's gate netlist and the kit's cells, through "
append text "`signoff sim $config` with the benches [join $benches {, }], one run a corner.\n\n"
append text "| corner | process | supply (V) | temperature (C) | resistors and capacitors |\n"
append text "|---|---|---|---|---|\n"
foreach corner $corners {
    append text "| $corner | $setting($corner,process) | $setting($corner,vdd) | $setting($corner,temp) |\
        $setting($corner,res) |\n"
}
append text "\n| row | limit | [join $corners { | }] |\n"
append text "|---|---|[string repeat ---| [llength $corners]]\n"
set misses 0
foreach row $order {
    set line "| $row | $limits($row) |"
    foreach corner $corners {
        if {![info exists result($row,$corner)]} {
            append line " no value |"
            incr misses
            continue
        }
        lassign $result($row,$corner) worst state
        if {[string match "met*" $state]} {
            append line " $worst |"
        } else {
            append line " $worst ($state) |"
            incr misses
        }
    }
    append text "$line\n"
}
append text "\nRows missed or without a value: $misses.\n"

set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "crossings: wrote $output, $misses rows missed or without a value"
