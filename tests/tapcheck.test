package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test tapcheck]
set wells {NW nwell PW pwell VSS substrate}

# VARIANTS OF THE TAP CELL

proc welltap_variant {name edit} {
    global root work
    set dir [file join $work cases]
    file mkdir $dir
    file copy -force [file join $root mag welltap.mag] [file join $dir $name.mag]
    olitile::magic_run [join [list "addpath $dir" "load $name" $edit "save [file join $dir $name]"] \n] [file join $work edit_$name]
    return $dir
}

test tapcheck-1 {the drawn tap cell ties each port to its own well} -body {
    olitile::tap_check welltap [file join $root mag] [file join $work healthy] $wells
} -result {}

test tapcheck-2 {a metal sheet over the cell shorts the ports} -body {
    set dir [welltap_variant sheet "box 0 0 100um 100um; paint m1"]
    set problems [olitile::tap_check sheet $dir [file join $work sheet] $wells]
    expr {[lsearch -glob $problems "ports * are shorted"] >= 0}
} -result 1

test tapcheck-3 {a tap without its contacts leaves the well untied} -body {
    set dir [welltap_variant nocontact "box 0 0 100um 100um; erase psubdiffcont"]
    olitile::tap_check nocontact $dir [file join $work nocontact] $wells
} -match glob -result {*port PW does not reach the pwell*}

test tapcheck-4 {ports checked against swapped wells fail} -body {
    olitile::tap_check welltap [file join $root mag] [file join $work swapped] {NW pwell PW nwell VSS substrate}
} -result {{port NW does not reach the pwell} {port PW does not reach the nwell}}

test tapcheck-5 {a port the cell does not have is reported} -body {
    olitile::tap_check welltap [file join $root mag] [file join $work extra] {NW nwell PW pwell VSS substrate VDD nwell}
} -result {{port VDD is missing}}

test tapcheck-6 {a missing layout is an error} -body {
    olitile::tap_check nosuchcell [file join $root mag] [file join $work missing] $wells
} -returnCodes error -match glob -result {no layout *nosuchcell.mag}

test tapcheck-7 {a garbled layout is an error} -body {
    set dir [file join $work garbled]
    file mkdir $dir
    set handle [open [file join $dir garbled.mag] w]
    puts $handle "magic\ntech sky130A\n<< metal1 >>\nrect 0 zero 10"
    close $handle
    olitile::tap_check garbled $dir [file join $work garbled_run] $wells
} -returnCodes error -match glob -result {Magic wrote no extraction of *garbled.mag: *}
