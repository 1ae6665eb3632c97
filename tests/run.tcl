set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory tests test_*.tcl]]
if {[llength $files] == 0} {
    puts stderr "no test files under tests/"
    exit 1
}

foreach file $files {
    set status [catch {exec tclsh $file 2>@1} output]
    set found [regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]
    puts $output
    # A file that crashed or printed no totals counts as one failure
    if {!$found} {
        puts "[file tail $file]: no tcltest totals"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failed"
        incr fail $skip
    }
    if {$status && $fail == 0} {
        puts "[file tail $file]: exited non-zero"
        incr fail
    }
    incr passed $pass
    incr failed $fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
