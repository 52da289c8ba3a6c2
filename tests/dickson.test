package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test dickson]
set reference [file join $root tests cases dickson6.spice]

proc bad {args} {
    global root
    set code [catch {olitile::dickson {*}$args -name badpump} message]
    set written [expr {[file exists [file join $root build mag badpump.mag]] || [file exists [file join $root build netlist badpump.spice]]}]
    list $code [llength [split $message \n]] $written $message
}

# BAD INPUT

test dickson-input-1 {an unknown option is named} -body {
    bad -sages 6
} -result {1 1 0 {olitile::dickson: unknown option -sages}}

test dickson-input-2 {an option without a value is named} -body {
    list [catch {olitile::dickson -stages} message] $message
} -result {1 {olitile::dickson: option -stages needs a value}}

test dickson-input-3 {no stages} -body {
    bad -stages 0
} -result {1 1 0 {olitile::dickson: -stages 0 is not a whole number from 2 to 12}}

test dickson-input-4 {one stage} -body {
    bad -stages 1
} -result {1 1 0 {olitile::dickson: -stages 1 is not a whole number from 2 to 12}}

test dickson-input-5 {thirteen stages} -body {
    bad -stages 13
} -result {1 1 0 {olitile::dickson: -stages 13 is not a whole number from 2 to 12}}

test dickson-input-6 {stages not a whole number} -body {
    list [lindex [bad -stages 2.5] 3] [lindex [bad -stages six] 3]
} -result {{olitile::dickson: -stages 2.5 is not a whole number from 2 to 12} {olitile::dickson: -stages six is not a whole number from 2 to 12}}

test dickson-input-14 {a padded, signed or prefixed stage count is refused} -body {
    lmap stages {{ 8} {8 } +8 0x8 0b1000 1e1 8.0} {
        bad -stages $stages
    }
} -result {{1 1 0 {olitile::dickson: -stages  8 is not a whole number from 2 to 12}} {1 1 0 {olitile::dickson: -stages 8  is not a whole number from 2 to 12}} {1 1 0 {olitile::dickson: -stages +8 is not a whole number from 2 to 12}} {1 1 0 {olitile::dickson: -stages 0x8 is not a whole number from 2 to 12}} {1 1 0 {olitile::dickson: -stages 0b1000 is not a whole number from 2 to 12}} {1 1 0 {olitile::dickson: -stages 1e1 is not a whole number from 2 to 12}} {1 1 0 {olitile::dickson: -stages 8.0 is not a whole number from 2 to 12}}}

test dickson-input-15 {a leading zero is read as decimal, one past the limit is still refused} -body {
    list [bad -stages 013] [dict get [olitile::dickson_check {-stages 012 -cfly 4p}] name] \
        [dict get [olitile::dickson_check {-stages 010 -cfly 4p}] stages]
} -result {{1 1 0 {olitile::dickson: -stages 013 is not a whole number from 2 to 12}} dickson12_4p 10}

test dickson-input-16 {the netlist writer reads 010 as ten stages and refuses 0x8} -body {
    file delete [file join $root build netlist dickson010_4p.spice] [file join $root build netlist dickson0x8_4p.spice]
    set path [olitile::netlist dickson -stages 010 -cfly 4p]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    list [file tail $path] [regexp -all -line {^XS\d+ } $text] \
        [catch {olitile::netlist dickson -stages 0x8 -cfly 4p} message] $message \
        [glob -nocomplain -tails -directory [file join $root build netlist] dickson0*]
} -result {dickson10_4p.spice 11 1 {olitile::dickson: -stages 0x8 is not a whole number from 2 to 12} {}}

test dickson-input-7 {capacitance not a multiple of the unit} -body {
    bad -cfly 3p
} -result {1 1 0 {olitile::dickson: -cfly 3p is not a whole multiple of the 2p unit}}

test dickson-input-8 {garbled capacitance} -body {
    list [lindex [bad -cfly 10q] 3] [lindex [bad -cfly -5p] 3] [lindex [bad -cfly 0p] 3]
} -result {{olitile::dickson: -cfly 10q is not a capacitance} {olitile::dickson: -cfly -5p is not positive} {olitile::dickson: -cfly 0p is not positive}}

test dickson-input-12 {a capacitance without its unit letter is named} -body {
    list [lindex [bad -cfly 10] 3] [lindex [bad -cfly 0] 3]
} -result {{olitile::dickson: -cfly 10 has no unit (10p for picofarads)} {olitile::dickson: -cfly 0 is not positive}}

test dickson-input-13 {a capacitance just over the limit is refused, the limit is taken} -body {
    list [bad -cfly 22p] [bad -cfly 1000p] [dict get [olitile::dickson_check {-cfly 20p}] units]
} -result {{1 1 0 {olitile::dickson: -cfly 22p is over the 20p limit}} {1 1 0 {olitile::dickson: -cfly 1000p is over the 20p limit}} 10}

test dickson-input-17 {a capacitance with a leading zero is read as decimal} -body {
    list [dict get [olitile::dickson_check {-cfly 010p}] units] [dict get [olitile::dickson_check {-cfly 020p}] units] \
        [bad -cfly 022p] [lindex [bad -cfly 09] 3]
} -result {5 10 {1 1 0 {olitile::dickson: -cfly 022p is over the 20p limit}} {olitile::dickson: -cfly 09 has no unit (09p for picofarads)}}

test dickson-input-9 {the NMOS variant is not built} -body {
    bad -dcts nmos
} -result {1 1 0 {olitile::dickson: -dcts nmos, the all-NMOS variant, is not built}}

test dickson-input-10 {unknown switch kind} -body {
    bad -dcts cmos
} -result {1 1 0 {olitile::dickson: -dcts cmos is not pmos or nmos}}

test dickson-input-11 {the netlist writer refuses the same input} -body {
    list [catch {olitile::netlist dickson -stages 13 -name badpump} message] $message \
        [file exists [file join $root build netlist badpump.spice]]
} -result {1 {olitile::dickson: -stages 13 is not a whole number from 2 to 12} 0}

# NAMES AND SIZES

test dickson-name-1 {names follow the parameters} -body {
    lmap arguments {{} {-stages 4} {-stages 4 -cfly 6p} {-cfly 10e-12}} {
        dict get [olitile::dickson_check $arguments] name
    }
} -result {dickson6 dickson4 dickson4_6p dickson6}

test dickson-netlist-1 {two and twelve stages give every switch and unit} -body {
    lmap stages {2 12} {
        set text [olitile::dickson_netlist [olitile::dickson_check [list -stages $stages -cfly 4p]]]
        list [regexp -all -line {^XS\d+ } $text] [regexp -all -line {^XI\d+ } $text] \
            [regexp -all -line {^XC\d+_\d+ } $text] [regexp -all -line { dcts_n$} $text]
    }
} -result {{3 3 4 2} {13 13 24 2}}

test dickson-netlist-2 {no instance of our own carries m=} -body {
    regexp -nocase {\sm\s*=} [olitile::dickson_netlist [olitile::dickson_check {}]]
} -result 0

# REFERENCE NETLIST

test dickson-reference-1 {the written netlist matches the reference} -body {
    set written [olitile::netlist dickson -stages 6 -cfly 10p -dcts pmos]
    olitile::netlist_compare $written $reference dickson6 [file join $work match]
} -result 1

test dickson-reference-2 {an inverter bottom moved to another node is caught} -body {
    set handle [open $reference]
    set text [read $handle]
    close $handle
    set moved [regsub -line {^(xinv5 stage4 gate5 stage5) stage3 } $text {\1 stage2 } text]
    set path [file join $work moved.spice]
    file mkdir $work
    set handle [open $path w]
    puts $handle $text
    close $handle
    list $moved [olitile::netlist_compare [olitile::netlist dickson] $path dickson6 [file join $work moved]]
} -result {1 0}

test dickson-reference-3 {a missing netlist is an error} -body {
    olitile::netlist_compare [file join $work none.spice] $reference dickson6 [file join $work missing]
} -returnCodes error -match glob -result {no netlist *none.spice}

test dickson-reference-4 {a garbled netlist never matches} -body {
    set path [file join $work garbled.spice]
    file mkdir $work
    set handle [open $path w]
    puts $handle ".subckt dickson6 VIN PH1 PH2 VOUT VSS\nxsw1 VIN stage1\n.ends"
    close $handle
    set code [catch {olitile::netlist_compare [olitile::netlist dickson] $path dickson6 [file join $work garbled]} result]
    expr {$code == 1 || $result == 0}
} -result 1
