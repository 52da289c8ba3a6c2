package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test faults]
file mkdir $work

# Every planted fault must still apply, or signoff's fault run errors out.
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    test faults-applies-$name "the planted fault $name applies to the tree" -body {
        olitile::patch_applies $patch $root [file join $work $name]
    } -result 1
}

test faults-first-lines {every patch says it is a deliberate test bug} -body {
    set unmarked {}
    foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
        set handle [open $patch]
        set first [gets $handle]
        close $handle
        if {![string match -nocase "deliberate test bug*" $first]} {
            lappend unmarked [file tail $patch]
        }
    }
    set unmarked
} -result {}

test faults-stale {a patch whose context has moved does not apply} -body {
    set path [file join $work stale.patch]
    set handle [open $path w]
    puts $handle "Deliberate test bug: stale context.\n\n--- a/tcl/dickson.tcl\n+++ b/tcl/dickson.tcl\n@@ -1,2 +1,2 @@\n-no such line in the tiler\n+another line\n context that is not there\n"
    close $handle
    olitile::patch_applies $path $root [file join $work stale]
} -result 0

test faults-missing {a missing patch is an error} -body {
    olitile::patch_applies [file join $work none.patch] $root [file join $work none]
} -returnCodes error -match glob -result {no patch *}

test faults-garbled {a patch that names no file is an error} -body {
    set path [file join $work garbled.patch]
    set handle [open $path w]
    puts $handle "Deliberate test bug: nothing below."
    close $handle
    olitile::patch_applies $path $root [file join $work garbled]
} -returnCodes error -match glob -result {* changes no file}
