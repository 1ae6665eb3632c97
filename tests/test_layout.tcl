package require tcltest
namespace import ::tcltest::*

# A drawing that fails must fail the build: Magic exits 0 after an error in a script, so each
# layout script exits 1 on its own error, and make deletes the old GDS and LEF before drawing.
# These tests draw copies of the cdac script in a scratch folder with Magic and the kit.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [makeDirectory layout_runs]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]

# A copy of the Makefile and the layout scripts, with a stale GDS and LEF from an earlier build
proc project_copy {name} {
    global root scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir [file join $copy build layout]
    file copy [file join $root Makefile] [file join $root layout] $copy
    foreach stale {cdac.gds cdac.lef} {
        set channel [open [file join $copy build layout $stale] w]
        puts $channel "stale output of an earlier build"
        close $channel
    }
    return $copy
}

# Exit status of a command run in a folder, with its output kept beside it
proc status_in {folder log args} {
    set status [catch {exec -ignorestderr {*}$args >& [file join $folder $log]} message options]
    if {!$status} {return 0}
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {return [lindex [dict get $options -errorcode] 2]}
    error "$args could not run: $message"
}

proc make_cdac {copy} {
    global pdk_root
    status_in $copy make.log make -C $copy PDK_ROOT=$pdk_root build/layout/cdac.gds
}

proc magic_cdac {copy} {
    global magicrc pdk_root
    set folder [file join $copy magic_run]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        return [status_in $folder magic.log env PDK_ROOT=$pdk_root magic -dnull -noconsole \
            -rcfile $magicrc [file join $copy layout cdac.tcl] < /dev/null]
    } finally {
        cd $here
    }
}

proc has_output {copy} {
    list [file exists [file join $copy build layout cdac.gds]] \
        [file exists [file join $copy build layout cdac.lef]]
}

# INTACT SCRIPT
test intact_build {make draws the cdac over a stale GDS and LEF and succeeds} -body {
    set copy [project_copy intact]
    set status [make_cdac $copy]
    set gds [file join $copy build layout cdac.gds]
    list $status [has_output $copy] [expr {[file size $gds] > 100000}]
} -result {0 {1 1} 1}

# BROKEN DRAWING
test broken_magic_exit {Magic exits non-zero on the cdac script with a broken band table} -body {
    set copy [project_copy broken_magic]
    exec patch -p1 -d $copy -i [file join $cases cdac_band_typo.patch]
    set status [magic_cdac $copy]
    set log [file join $copy magic_run magic.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    list [expr {$status != 0}] [string match "*cdac layout: *" $text] \
        [file exists [file join $copy magic_run cdac.gds]]
} -result {1 1 0}

test broken_make {make fails on the broken cdac script and leaves neither GDS nor LEF} -body {
    set copy [project_copy broken_make]
    exec patch -p1 -d $copy -i [file join $cases cdac_band_typo.patch]
    set status [make_cdac $copy]
    list [expr {$status != 0}] [has_output $copy]
} -result {1 {0 0}}

cleanupTests
