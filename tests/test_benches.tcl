package require tcltest
namespace import ::tcltest::*

# The offset deck carries its own copy of the cdac's top-plate reset group (the reset NMOS, the
# inverter that makes rst_b and the dummy on the top plate), so that its pedestal is the one the
# converter sees. These tests read that copy against the cdac netlist that xschem writes.

set root [file normalize [file join [file dirname [info script]] ..]]

proc slurp {path} {
    set channel [open $path]
    set data [read $channel]
    close $channel
    return $data
}

# Model, W and L of each named device in SPICE text, with continuation lines joined
proc devices {text names} {
    set joined [regsub -all {\n\+} $text " "]
    set found [dict create]
    foreach line [split $joined "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        if {[lsearch -exact $names $name] < 0} continue
        set model [lindex $fields 5]
        set w ""
        set l ""
        foreach field [lrange $fields 6 end] {
            regexp -nocase {^w=([0-9.]+)$} $field -> w
            regexp -nocase {^l=([0-9.]+)$} $field -> l
        }
        if {$w eq "" || $l eq ""} {error "$name has no plain W and L"}
        dict set found $name [list $model $w $l]
    }
    return $found
}

# Differences between the deck's reset group and the cdac's, one line each
proc reset_group_differences {deck_text cdac_text} {
    set pairs {xreset xmreset xrstinvp xmrstinvp xrstinvn xmrstinvn xrstdummy xmrstdummy}
    set deck [devices $deck_text [dict keys $pairs]]
    set cdac [devices $cdac_text [dict values $pairs]]
    set differences {}
    dict for {deck_name cdac_name} $pairs {
        if {![dict exists $deck $deck_name]} {lappend differences "$deck_name missing from the deck"; continue}
        if {![dict exists $cdac $cdac_name]} {lappend differences "$cdac_name missing from the cdac"; continue}
        lassign [dict get $deck $deck_name] model_a w_a l_a
        lassign [dict get $cdac $cdac_name] model_b w_b l_b
        if {$model_a ne $model_b || $w_a != $w_b || $l_a != $l_b} {
            lappend differences "$deck_name $model_a $w_a/$l_a against $cdac_name $model_b $w_b/$l_b"
        }
    }
    return $differences
}

set cdac_netlist [file join $root build cells cdac.spice]

test offset_reset_group {the offset deck's reset group has the cdac's devices and sizes} -body {
    if {![file exists $cdac_netlist]} {error "no $cdac_netlist: run make cells first"}
    reset_group_differences [slurp [file join $root benches offset.sp]] [slurp $cdac_netlist]
} -result {}

# A deck that still holds the first drawing's 2.1 um dummy must be told apart
test offset_reset_group_stale {a 2.1 um dummy in a deck is reported against the cdac's} -body {
    if {![file exists $cdac_netlist]} {error "no $cdac_netlist: run make cells first"}
    set deck [slurp [file join $root benches offset.sp]]
    set stale [regsub {(xrstdummy[^\n]*W=)[0-9.]+} $deck {\12.1}]
    set differences [reset_group_differences $stale [slurp $cdac_netlist]]
    list [llength $differences] [string match "xrstdummy * 2.1/0.15 against xmrstdummy *" [lindex $differences 0]]
} -result {1 1}

cleanupTests
