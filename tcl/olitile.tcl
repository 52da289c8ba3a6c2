package require Tcl 8.6
package provide olitile 0.1

namespace eval olitile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build]
}

# OPTIONS
# Merges "-key value" pairs into the defaults and stops on an unknown or
# incomplete option, naming it.

proc olitile::options {command defaults arguments} {
    set parameters $defaults
    if {[llength $arguments] % 2 != 0} {
        set last [lindex $arguments end]
        if {[string index $last 0] eq "-" && [dict exists $defaults [string range $last 1 end]]} {
            error "$command: option $last needs a value"
        }
        error "$command: option list is not in -option value pairs"
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            error "$command: unknown option $option"
        }
        dict set parameters $key $value
    }
    return $parameters
}

# CAPACITANCE IN PICOFARADS
# Accepts "10p", "10pF" or "10e-12" and returns the value in pF. The error
# names what is wrong, to follow the option in a message. The number is read
# with scan, because expr takes 010 as octal.

proc olitile::picofarads {text} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    if {[regexp "^($number)(p|pF)\$" $text -> value]} {
        set picofarads [scan $value %f]
    } elseif {[regexp "^$number\$" $text]} {
        set farads [scan $text %f]
        if {$farads >= 1e-6} {
            error "has no unit (${text}p for picofarads)"
        }
        set picofarads [expr {$farads * 1e12}]
    } else {
        error "is not a capacitance"
    }
    if {$picofarads <= 0} {
        error "is not positive"
    }
    return $picofarads
}

# WHOLE NUMBERS
# Plain decimal digits only. A leading zero is read as decimal, never as
# octal, and a sign, blank or 0x prefix is refused, because each of these
# would pass Tcl's own integer test and reach a cell name.

proc olitile::whole {value low high} {
    expr {[regexp {^[0-9]{1,6}$} $value] && [scan $value %d] >= $low && [scan $value %d] <= $high}
}

foreach part {layout place checks netlist dickson sizing views pair mirror centroid guardring mimarray ringcheck assemble leveldet} {
    source [file join $olitile::root tcl $part.tcl]
}
