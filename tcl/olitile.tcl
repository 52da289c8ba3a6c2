package require Tcl 8.6
package provide olitile 0.1

namespace eval olitile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {checks} {
    source [file join $olitile::root tcl $part.tcl]
}
