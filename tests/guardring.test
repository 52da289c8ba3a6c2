package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test guardring]

proc written {name} {
    global root
    expr {[file exists [file join $root build mag $name.mag]] || [file exists [file join $root build netlist $name.spice]]}
}

# Runs a generator on bad input and returns the code, the number of lines in
# the message, whether a file was written, and the message.
proc bad {kind args} {
    set code [catch {olitile::$kind {*}$args -name badcell} message]
    list $code [llength [split $message \n]] [written badcell] $message
}

# Runs the checks with build/ pointing at a folder holding the test cell.
proc with_case {script} {
    global root work
    set folder [file join $work case]
    file mkdir [file join $folder mag] [file join $folder netlist]
    file copy -force [file join $root tests cases ring_nmos.mag] [file join $folder mag]
    file copy -force [file join $root tests cases ring_nmos.spice] [file join $folder netlist]
    set olitile::build $folder
    set code [catch {uplevel 1 $script} result]
    set olitile::build [file join $root build]
    return -code $code $result
}

# GUARD RING INPUT

test guardring-input-1 {a width of zero is named} -body {
    bad guardring -cell dcts -width 0
} -result {1 1 0 {olitile::guardring: -width 0 is not a positive length in um}}

test guardring-input-2 {a negative width is named} -body {
    bad guardring -cell dcts -width -0.5
} -result {1 1 0 {olitile::guardring: -width -0.5 is not a positive length in um}}

test guardring-input-3 {a width that is not a number is named} -body {
    bad guardring -cell dcts -width wide
} -result {1 1 0 {olitile::guardring: -width wide is not a positive length in um}}

test guardring-input-4 {a width just under the tap minimum is refused, the minimum is taken} -body {
    list [bad guardring -cell dcts -width 0.285] [dict get [olitile::guardring_check {-cell dcts -width 0.29}] width]
} -result {{1 1 0 {olitile::guardring: -width 0.285 is under the 0.29 um tap minimum}} 0.29}

test guardring-input-5 {a width off the grid is named} -body {
    bad guardring -cell dcts -width 0.502
} -result {1 1 0 {olitile::guardring: -width 0.502 is off the 0.005 um grid}}

test guardring-input-6 {an unknown tap type is named} -body {
    bad guardring -cell dcts -type p-
} -result {1 1 0 {olitile::guardring: -type p- is not p+ or n+}}

test guardring-input-7 {a cell that does not exist is named} -body {
    bad guardring -cell nosuchcell
} -result {1 1 0 {olitile::guardring: -cell nosuchcell has no layout in build/mag or mag}}

test guardring-input-8 {no cell given} -body {
    bad guardring
} -result {1 1 0 {olitile::guardring: -cell "" is not a cell name}}

test guardring-input-9 {an unknown option is named} -body {
    bad guardring -cell dcts -wdith 0.5
} -result {1 1 0 {olitile::guardring: unknown option -wdith}}

test guardring-input-10 {an option without a value is named} -body {
    list [catch {olitile::guardring -cell dcts -width} message] $message
} -result {1 {olitile::guardring: option -width needs a value}}

test guardring-input-11 {the netlist writer refuses the same input} -body {
    list [catch {olitile::netlist guardring -cell dcts -width 0 -name badcell} message] $message [written badcell]
} -result {1 {olitile::guardring: -width 0 is not a positive length in um} 0}

test guardring-input-12 {an n+ ring cannot take a port of the enclosed cell} -body {
    bad guardring -cell dcts -type n+ -net B
} -result {1 1 0 {olitile::guardring: -net B is a port of dcts, and an n+ ring is a well of its own}}

test guardring-input-13 {a p+ ring on another net than the substrate port is refused} -body {
    with_case {bad guardring -cell ring_nmos -net VSS}
} -result {1 1 0 {olitile::guardring: -net VSS would short port B of ring_nmos through the substrate}}

# RING NET AND NETLIST

test guardring-net-1 {a p+ ring takes the body of the enclosed nfets} -body {
    with_case {
        set parameters [olitile::guardring_check {-cell ring_nmos}]
        list [dict get $parameters name] [dict get $parameters net] [olitile::guardring_netlist $parameters]
    }
} -result {ring_nmos_ring B {.subckt ring_nmos_ring D G S B
X1 D G S B ring_nmos
.ends ring_nmos_ring
}}

test guardring-net-2 {an n+ ring adds its well as a port} -body {
    olitile::guardring_netlist [olitile::guardring_check {-cell dcts -type n+}]
} -result {.subckt dcts_ring A B G VSS NW
X1 A B G VSS dcts
.ends dcts_ring
}

test guardring-net-3 {nfets in a deep n-well leave the p+ ring on VSS} -body {
    set parameters [olitile::guardring_check {-cell clkinv}]
    list [dict get $parameters net] [dict get $parameters joined]
} -result {VSS 1}

test guardring-net-4 {a p+ ring around a cell without a substrate port adds VSS} -body {
    olitile::guardring_netlist [olitile::guardring_check {-cell mim2p -name capring}]
} -result {.subckt capring TOP BOT VSS
X1 TOP BOT mim2p
.ends capring
}

test guardring-net-5 {an n+ ring takes the net it is given} -body {
    lindex [split [olitile::guardring_netlist [olitile::guardring_check {-cell dcts -type n+ -net VPWR}]] \n] 0
} -result {.subckt dcts_ring A B G VSS VPWR}

# MIM ARRAY INPUT

test mimarray-input-1 {a unit that is not a capacitance is named} -body {
    list [bad mimarray -unit 2u] [bad mimarray -unit two] [bad mimarray -unit -2p]
} -result {{1 1 0 {olitile::mimarray: -unit 2u is not a capacitance}} {1 1 0 {olitile::mimarray: -unit two is not a capacitance}} {1 1 0 {olitile::mimarray: -unit -2p is not a capacitance}}}

test mimarray-input-2 {a unit that is not a multiple of the 2p leaf is named} -body {
    list [bad mimarray -unit 3p] [bad mimarray -unit 1p] [bad mimarray -unit 0p]
} -result {{1 1 0 {olitile::mimarray: -unit 3p is not a whole multiple of the 2p leaf}} {1 1 0 {olitile::mimarray: -unit 1p is not a whole multiple of the 2p leaf}} {1 1 0 {olitile::mimarray: -unit 0p is not a whole multiple of the 2p leaf}}}

test mimarray-input-3 {no units} -body {
    list [bad mimarray -n 0] [bad mimarray -n -1]
} -result {{1 1 0 {olitile::mimarray: -n 0 is not a whole number from 1 to 32}} {1 1 0 {olitile::mimarray: -n -1 is not a whole number from 1 to 32}}}

test mimarray-input-4 {a count that is not a whole number} -body {
    list [bad mimarray -n 2.5] [bad mimarray -n five] [bad mimarray -n 33]
} -result {{1 1 0 {olitile::mimarray: -n 2.5 is not a whole number from 1 to 32}} {1 1 0 {olitile::mimarray: -n five is not a whole number from 1 to 32}} {1 1 0 {olitile::mimarray: -n 33 is not a whole number from 1 to 32}}}

test mimarray-input-5 {an unknown option is named} -body {
    bad mimarray -units 2p
} -result {1 1 0 {olitile::mimarray: unknown option -units}}

test mimarray-input-6 {an option without a value is named} -body {
    list [catch {olitile::mimarray -unit 2p -n} message] $message
} -result {1 {olitile::mimarray: option -n needs a value}}

test mimarray-input-7 {the netlist writer refuses the same input} -body {
    list [catch {olitile::netlist mimarray -n 0 -name badcell} message] $message [written badcell]
} -result {1 {olitile::mimarray: -n 0 is not a whole number from 1 to 32} 0}

# MIM ARRAY NETLIST

test mimarray-name-1 {names follow the parameters} -body {
    lmap arguments {{} {-unit 2p -n 5} {-unit 4p -n 3} {-unit 2e-12 -n 1}} {
        dict get [olitile::mimarray_check $arguments] name
    }
} -result {mimarray_2p5 mimarray_2p5 mimarray_4p3 mimarray_2p1}

test mimarray-netlist-1 {units, dummies and their ties} -body {
    lmap arguments {{-n 1} {-n 5} {-unit 4p -n 3}} {
        set text [olitile::mimarray_netlist [olitile::mimarray_check $arguments]]
        list [regexp -all -line {^XC\d+ TOP BOT mim2p$} $text] [regexp -all -line {^XD\d+ BOT BOT mim2p$} $text] \
            [regexp -all -line {^X} $text] [regexp -nocase {\sm\s*=} $text]
    }
} -result {{1 8 9 0} {5 16 21 0} {6 18 24 0}}

# LAYOUT
# Pins by name, layer and the edge of the cell they reach.

proc pins {path} {
    set layout [olitile::layout_read $path]
    lassign [olitile::layout_box $layout] left bottom right top
    set result {}
    foreach label [dict get $layout labels] {
        if {[dict get $label port] == 0} continue
        lassign [dict get $label box] x1 y1 x2 y2
        set sides {}
        foreach side {west south east north} edge [list [expr {$x1 == $left}] [expr {$y1 == $bottom}] [expr {$x2 == $right}] [expr {$y2 == $top}]] {
            if {$edge} {
                lappend sides $side
            }
        }
        lappend result [list [dict get $label name] [dict get $label port] [dict get $label layer] $sides]
    }
    lsort $result
}

test guardring-layout-1 {generated cells carry their pins on the cell edge} -body {
    file delete -force [file join $work draw]
    olitile::magic_run [join [list \
        "source [file join $root tcl olitile.tcl]" \
        "set olitile::build [file join $work draw]" \
        "addpath [file join $root mag]" \
        "olitile::guardring -cell dcts -type p+ -width 0.5" \
        "olitile::guardring -cell dcts -type n+ -width 0.5 -name dcts_nring" \
        "olitile::mimarray -unit 4p -n 1"] \n] [file join $work magic]
    lmap cell {dcts_ring dcts_nring mimarray_4p1} {
        pins [file join $work draw mag $cell.mag]
    }
} -result {{{A 1 metal2 west} {B 2 metal2 east} {G 3 metal2 north} {VSS 4 metal1 west} {VSS 4 metal2 south}} {{A 1 metal2 west} {B 2 metal2 east} {G 3 metal2 north} {NW 5 metal1 west} {VSS 4 metal2 south}} {{BOT 2 metal3 west} {TOP 1 metal4 east}}}

test guardring-layout-2 {the ring is listed and marked} -body {
    set handle [open [file join $work draw ringed]]
    set names [read $handle]
    close $handle
    list [string trim $names] [dict get [olitile::layout_read [file join $work draw mag dcts_ring.mag]] properties]
} -result {{dcts_ring
dcts_nring} {olitile_ring {p+ VSS dcts}}}

test mimarray-layout-1 {three rows of leaves, two leaves to a 4p unit} -body {
    set layout [olitile::layout_read [file join $work draw mag mimarray_4p1.mag]]
    set rows {}
    foreach use [dict get $layout uses] {
        dict incr rows [lindex [olitile::use_box $use] 1]
    }
    dict values $rows
} -result {4 4 4}
