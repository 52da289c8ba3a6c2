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

# Runs signoff's LVS alone on a configuration and returns its exit code and
# the LVS lines of its output.
proc lvs_run {config name} {
    global root work
    set code [catch {exec signoff run $config --only lvs --out [file join $work $name] 2>@1} output]
    list $code [lsearch -all -inline -regexp [split $output \n] {lvs|error|PASS|FAIL|OPEN}]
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
    set trips $olitile::leveldetTrips
    set hysteresis $olitile::leveldetHysteresis
    set tripText [expr {[llength $trips] == 1 ? "the only characterised trip" : [join $trips " or "]}]
    set hystText [expr {[llength $hysteresis] == 1 ? "the only characterised hysteresis" : [join $hysteresis " or "]}]
    set expected "| `olitile::leveldet` | `-trip [dict get $defaults trip]` (V, $tripText), `-hyst [dict get $defaults hyst]` (V, $hystText) |"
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
        [catch {olitile::leveldet_check {-trip 1.205 -hyst 0.1}} message] $message
} -result {{dickson 1} {dickson 1} {pair 1} {mirror 1} {mimarray 1} {leveldet 1} {pair 1} {guardring 1} 1 {olitile::leveldet: -hyst 0.15 is not a characterised hysteresis (0.1 V)} 1 {olitile::leveldet: -trip 1.205 is not a characterised trip (1.2 V)}}

# SIGN-OFF
# The ring around the mirror that make builds is checked with the README's
# own configuration lines.

proc config_head {} {
    set head [lindex [blocks Sign-off] 0]
    set head [string range $head 0 [string first {[[cell]]} $head]-1]
    regsub -line {^cells = .*\n} $head {} head
    return $head
}

test readme-signoff-1 {a ring configured without the cell inside it stops LVS with the message the README quotes} -body {
    regexp {LVS stops with `(the schematic of mirror_1to4_ring [^`]*)`} [section Sign-off] -> quoted
    set cells [lindex [blocks Sign-off] 1]
    set ring [string range $cells [string last {[[cell]]} $cells] end]
    set config [write_file [file join $work ring_alone.toml] "[config_head]\n$ring"]
    lassign [lvs_run $config ring_alone] code lines
    list $code [expr {[lsearch -glob $lines "*error mirror_1to4_ring: $quoted"] >= 0}]
} -result {1 1}

test readme-signoff-2 {the README's configuration of the ring passes LVS} -body {
    set config [write_file [file join $work ring.toml] "[config_head]\n[lindex [blocks Sign-off] 1]"]
    lassign [lvs_run $config ring] code lines
    list $code [lsearch -inline -regexp $lines {^\S+\s+lvs\s}]
} -match regexp -result {^0 \{PASS\s+lvs\s+2 of 2 items passed.*\}$}

test readme-signoff-3 {the layout checks leave only the row the README names open} -body {
    set rows [regexp -all -inline -line {^olitile:(?:drc|lvs|pex):\S+} [read_file [file join $root signoff pending]]]
    list $rows [regexp -- {--only drc,lvs,pex -j 2` runs the layout checks alone\. That run ends `SIGNOFF PARTIAL`} $readme] \
        [regexp {LVS line reads `OPEN` with one failed item, `welltap`} $readme] [regexp {row `olitile:lvs:welltap`} $readme]
} -result {olitile:lvs:welltap 1 1 1}
