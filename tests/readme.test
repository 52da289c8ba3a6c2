package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test readme]
file delete -force $work
file mkdir $work

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set readme [read_file [file join $root README.md]]

# Text of one section, from its heading to the next one.
proc section {title} {
    global readme
    if {![regexp "\n## $title\n(.*?)(\n## |\$)" $readme -> text]} {
        error "README has no section $title"
    }
    return $text
}

# Code blocks of a section, in order.
proc blocks {title} {
    lmap {- block} [regexp -all -inline {```\n(.*?)```} [section $title]] {set block}
}

proc table_row {command} {
    if {![regexp -line "^\\| `$command` \\|.*\$" [section {Generators in Magic}] row]} {
        error "README has no table row for $command"
    }
    return $row
}

# GENERATORS

test readme-generators-1 {every generator has an example line and a row in the options table} -body {
    set examples [lindex [blocks {Generators in Magic}] 1]
    set missing {}
    foreach command [lsort [info commands ::olitile::*_defaults]] {
        regexp {^::olitile::(.*)_defaults$} $command -> kind
        if {![regexp -line "^olitile::$kind " $examples]} {
            lappend missing "$kind example"
        }
        if {[catch {table_row olitile::$kind}]} {
            lappend missing "$kind row"
        }
    }
    set missing
} -result {}

test readme-generators-2 {the detector's row gives its defaults and exactly the characterised settings} -body {
    set defaults [olitile::leveldet_defaults]
    set trips [dict keys $olitile::leveldetTrips]
    set hysteresis [dict keys $olitile::leveldetHysteresis]
    set tripText [expr {[llength $trips] == 1 ? "the only characterised trip" : [join $trips " or "]}]
    set expected "| `olitile::leveldet` | `-trip [dict get $defaults trip]` (V, $tripText), `-hyst [dict get $defaults hyst]` (V, [join $hysteresis { or }]) |"
    expr {[table_row olitile::leveldet] eq $expected ? "" : [table_row olitile::leveldet]}
} -result {}

test readme-generators-3 {every example line is accepted as written, and the detector one step past its settings is refused} -body {
    set made {}
    set results {}
    foreach line [split [string trim [lindex [blocks {Generators in Magic}] 1]] \n] {
        if {![regexp {^olitile::(\S+)\s*(.*)$} $line -> kind arguments]} continue
        if {$kind eq "netlist"} {
            set arguments [lassign $arguments kind]
        }
        if {$kind eq "guardring"} {
            set cell [dict get $arguments -cell]
            lappend results [list $kind [expr {$cell in $made}]]
            continue
        }
        set code [catch {olitile::${kind}_check $arguments} parameters]
        if {$code == 0} {
            lappend made [dict get $parameters name]
        }
        lappend results [list $kind [expr {!$code}]]
    }
    lappend results [catch {olitile::leveldet_check {-trip 1.2 -hyst 0.15}} message] $message \
        [catch {olitile::leveldet_check {-trip 1.205 -hyst 0.05}} message] $message
} -result {{dickson 1} {dickson 1} {pair 1} {mirror 1} {mimarray 1} {leveldet 1} {pair 1} {guardring 1} 1 {olitile::leveldet: -hyst 0.15 is not a characterised hysteresis (0.05, 0.1 V)} 1 {olitile::leveldet: -trip 1.205 is not a characterised trip (1.2 V)}}
