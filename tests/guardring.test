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
    foreach cell {ring_nmos ring_close} {
        file copy -force [file join $root tests cases $cell.mag] [file join $folder mag]
        file copy -force [file join $root tests cases $cell.spice] [file join $folder netlist]
    }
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

test guardring-input-14 {a width just over the limit is refused, the limit is taken} -body {
    list [bad guardring -cell dcts -width 5.005] [dict get [olitile::guardring_check {-cell dcts -width 5}] width]
} -result {{1 1 0 {olitile::guardring: -width 5.005 is over the 5 um limit}} 5.0}

test guardring-input-15 {pins too close to bring out are refused by the generator and the netlist writer alike} -body {
    with_case {
        set folder $olitile::build
        list [catch {olitile::guardring_check {-cell ring_close}} message] $message \
            [catch {olitile::netlist guardring -cell ring_close} message] $message \
            [lsort [glob -nocomplain -tails -directory [file join $folder netlist] *ring*]] \
            [lsort [glob -nocomplain -tails -directory [file join $folder mag] *ring*]]
    }
} -result {1 {olitile::guardring: pins A and B of ring_close are too close on the left side to bring out} 1 {olitile::guardring: pins A and B of ring_close are too close on the left side to bring out} {ring_close.spice ring_nmos.spice} {ring_close.mag ring_nmos.mag}}

test guardring-input-16 {a width takes plain decimal digits, a leading zero read as decimal} -body {
    concat [lmap width {0x1 { 0.5} 5e-1 05.005} {lindex [bad guardring -cell dcts -width $width] 3}] \
        [list [dict get [olitile::guardring_check {-cell dcts -width 05}] width]]
} -result {{olitile::guardring: -width 0x1 is not a positive length in um} {olitile::guardring: -width  0.5 is not a positive length in um} {olitile::guardring: -width 5e-1 is not a positive length in um} {olitile::guardring: -width 05.005 is over the 5 um limit} 5.0}

test guardring-input-17 {a p+ ring cannot join a port that does not reach the substrate} -body {
    list [bad guardring -cell mirror_1to4 -type p+ -net B] [lindex [bad guardring -cell mirror_1to4 -net S] 3] \
        [lindex [bad guardring -cell mim2p -net TOP] 3] [catch {olitile::netlist guardring -cell mirror_1to4 -net B -name badcell}] [written badcell]
} -result {{1 1 0 {olitile::guardring: -net B is a port of mirror_1to4 that does not reach the substrate, so a p+ ring cannot join it}} {olitile::guardring: -net S is a port of mirror_1to4 that does not reach the substrate, so a p+ ring cannot join it} {olitile::guardring: -net TOP is a port of mim2p that does not reach the substrate, so a p+ ring cannot join it} 1 0}

test guardring-input-18 {a p+ ring around a cell tapped on VSS takes VSS, a ring around a cell without a tap adds its net} -body {
    list [lindex [bad guardring -cell dcts -net GND] 3] [lindex [bad guardring -cell detpnp -net ES] 3] \
        [lindex [split [olitile::guardring_netlist [olitile::guardring_check {-cell mirror_1to4 -net GND}]] \n] 0] \
        [dict get [olitile::guardring_check {-cell mirror_1to4 -type p+}] joined]
} -result {{olitile::guardring: -net GND would short port VSS of dcts through the substrate} {olitile::guardring: -net ES would short port VSS of detpnp through the substrate} {.subckt mirror_1to4_ring IN OUT S B GND} 0}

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
} -result {{1 1 0 {olitile::mimarray: -unit 2u is not a capacitance}} {1 1 0 {olitile::mimarray: -unit two is not a capacitance}} {1 1 0 {olitile::mimarray: -unit -2p is not positive}}}

test mimarray-input-2 {a unit that is not a multiple of the 2p leaf is named} -body {
    list [bad mimarray -unit 3p] [bad mimarray -unit 1p] [bad mimarray -unit 0p]
} -result {{1 1 0 {olitile::mimarray: -unit 3p is not a whole multiple of the 2p leaf}} {1 1 0 {olitile::mimarray: -unit 1p is not a whole multiple of the 2p leaf}} {1 1 0 {olitile::mimarray: -unit 0p is not positive}}}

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

test mimarray-input-8 {a unit just over the limit is refused, the limit is taken} -body {
    list [bad mimarray -unit 10p] [bad mimarray -unit 1000p -n 32] [dict get [olitile::mimarray_check {-unit 8p -n 4}] name]
} -result {{1 1 0 {olitile::mimarray: -unit 10p is over the 8p limit}} {1 1 0 {olitile::mimarray: -unit 1000p is over the 8p limit}} mimarray_8p4}

test mimarray-input-9 {one leaf more than the array holds is refused, the full array is taken} -body {
    list [bad mimarray -unit 4p -n 17] [bad mimarray -unit 8p -n 9] [dict get [olitile::mimarray_check {-unit 4p -n 16}] name]
} -result {{1 1 0 {olitile::mimarray: -n 17 units of 4p need 34 leaves, over the limit of 32}} {1 1 0 {olitile::mimarray: -n 9 units of 8p need 36 leaves, over the limit of 32}} mimarray_4p16}

test mimarray-input-10 {a unit without its unit letter is named} -body {
    list [bad mimarray -unit 2] [bad mimarray -unit 0]
} -result {{1 1 0 {olitile::mimarray: -unit 2 has no unit (2p for picofarads)}} {1 1 0 {olitile::mimarray: -unit 0 is not positive}}}

test mimarray-input-11 {the unit count takes plain decimal digits only} -body {
    concat [lmap n {{ 5} 0x5 +5 5.0 033} {lindex [bad mimarray -n $n] 3}] [list [dict get [olitile::mimarray_check {-n 032}] name]]
} -result {{olitile::mimarray: -n  5 is not a whole number from 1 to 32} {olitile::mimarray: -n 0x5 is not a whole number from 1 to 32} {olitile::mimarray: -n +5 is not a whole number from 1 to 32} {olitile::mimarray: -n 5.0 is not a whole number from 1 to 32} {olitile::mimarray: -n 033 is not a whole number from 1 to 32} mimarray_2p32}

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

# USE PATHS
# A subcell's path on its use line is read from the folder of the file.

proc use_lines {path} {
    set handle [open $path]
    set lines [regexp -all -inline -line {^use .*$} [read $handle]]
    close $handle
    return $lines
}

test guardring-paths-1 {a leaf's path is written from the ring's folder, and extraction finds it there} -body {
    set path [file join $work draw mag dcts_ring.mag]
    set line [lindex [use_lines $path] 0]
    set extraction [olitile::extract $path [file join $work extract]]
    list [lrange $line 0 2] [file exists [file join [file dirname $path] [lindex $line 3] dcts.mag]] \
        [regexp -nocase {bad file path} [dict get $extraction output]]
} -result {{use dcts dcts_0} 1 0}

test guardring-paths-2 {a subcell beside the ring carries no path} -body {
    use_lines [file join $root build mag pair_abba_ring.mag]
} -result {{use pair_abba  pair_abba_0}}

test guardring-paths-3 {folders seen from another folder} -body {
    list [olitile::relative_path /a/b /a/b] [olitile::relative_path /a/mag /a/build/mag] \
        [olitile::relative_path /a/build/mag /a] [olitile::relative_path /x/y /a/b]
} -result {. ../../mag build/mag ../../x/y}

# FAILURES IN MAGIC
# Every generator is stopped at its first pin, and must leave neither a cell
# in Magic's memory nor a file behind.

test guardring-failure-1 {a failure while drawing leaves nothing in memory or on disk} -body {
    set folder [file join $work failure]
    file delete -force $folder
    set output [olitile::magic_run [join [list \
        "source [file join $root tcl olitile.tcl]" \
        "set olitile::build $folder" \
        "addpath [file join $root mag]" \
        {proc olitile::pin {args} {error "no pin"}} \
        {set results {}} \
        {foreach command {{olitile::pair -name failpair} {olitile::mirror -name failmirror} {olitile::mimarray -n 1 -name failarray} {olitile::dickson -stages 2 -cfly 2p -name failpump} {olitile::guardring -cell dcts -name failring} {olitile::leveldet -name faildet}} {
            set code [catch $command message]
            set name [lindex $command end]
            lappend results [list $name $code $message [cellname list exists $name]]
        }} \
        {puts "RESULT $results"}] \n] [file join $work magic_failure]]
    list [lrange [lsearch -inline [split $output \n] {RESULT *}] 1 end] \
        [glob -nocomplain -directory $folder -tails *] [glob -nocomplain -directory [file join $folder mag] -tails *]
} -result {{{failpair 1 {no pin} 0} {failmirror 1 {no pin} 0} {failarray 1 {no pin} 0} {failpump 1 {no pin} 0} {failring 1 {no pin} 0} {faildet 1 {no pin} 0}} {} {}}

test guardring-failure-2 {a ring around a cell Magic cannot find says which folder to add} -body {
    set folder [file join $work noaddpath]
    file delete -force $folder
    set make [list "source [file join $root tcl olitile.tcl]" "set olitile::build $folder" "addpath [file join $root mag]"]
    olitile::magic_run [join [concat $make {{olitile::pair -pattern ABAB -name hd_pair_abab}}] \n] [file join $work magic_noaddpath]
    set olitile::build $folder
    olitile::netlist pair -pattern ABAB -name hd_pair_abab
    set olitile::build [file join $root build]
    set output [olitile::magic_run [join [concat $make [list \
        {set code [catch {olitile::guardring -cell hd_pair_abab} message]} \
        {puts "RESULT [list $code $message [cellname list exists hd_pair_abab_ring]]"} \
        "addpath [file join $folder mag]" \
        {puts "AGAIN [olitile::guardring -cell hd_pair_abab]"}]] \n] [file join $work magic_noaddpath]]
    list {*}[lrange [lsearch -inline [split $output \n] {RESULT *}] 1 end] [lsearch -inline [split $output \n] {AGAIN *}] \
        [olitile::ring_check [file join $folder mag hd_pair_abab_ring.mag]]
} -match glob -result {1 {olitile::guardring: Magic cannot find hd_pair_abab on its search path; give addpath *noaddpath/mag first} 0 {AGAIN hd_pair_abab_ring} {}}

test guardring-failure-3 {a failed command shows the cell shown before and leaves no cell of its own, nor the cells it read in} -body {
    set folder [file join $work restore]
    file delete -force $folder
    set make [list "source [file join $root tcl olitile.tcl]" "set olitile::build $folder" "addpath [file join $root mag]"]
    olitile::magic_run [join [concat $make {{olitile::pair -name hd_pair} {olitile::dickson -stages 2 -cfly 2p -name hd_pump}}] \n] [file join $work magic_restore]
    set olitile::build $folder
    olitile::netlist pair -name hd_pair
    olitile::netlist dickson -stages 2 -cfly 2p -name hd_pump
    set olitile::build [file join $root build]
    set output [olitile::magic_run [join [concat $make [list \
        {proc state {} {list [cellname list allcells] [cellname list window]}} \
        {olitile::mimarray -n 1 -name shown} \
        {set before [state]} \
        {set results {}} \
        {proc attempt {command} {
            global before results
            lappend results [list [catch $command message] $message [expr {[state] eq $before}]]
        }} \
        {attempt {olitile::guardring -cell hd_pair}} \
        {attempt {olitile::dickson -stages { 8} -cfly 4p}} \
        {proc olitile::use_paths_fix {path} {error "no fix"}} \
        {attempt {olitile::pair -name savefail}} \
        {proc olitile::pin {args} {error "no pin"}} \
        {attempt {olitile::mirror -name pinfail}} \
        "addpath [file join $folder mag]" \
        {attempt {olitile::guardring -cell hd_pump -name pinring}} \
        {puts "BEFORE $before"} \
        {puts "RESULT $results"}]] \n] [file join $work magic_restore]]
    list [lrange [lsearch -inline [split $output \n] {BEFORE *}] 1 end] \
        {*}[lrange [lsearch -inline [split $output \n] {RESULT *}] 1 end] \
        [lsort [glob -nocomplain -directory [file join $folder mag] -tails *]]
} -match glob -result {{{(UNNAMED) mim2p shown} shown} {1 {olitile::guardring: Magic cannot find hd_pair on its search path; give addpath *restore/mag first} 1} {1 {olitile::dickson: -stages  8 is not a whole number from 2 to 12} 1} {1 {no fix} 1} {1 {no pin} 1} {1 {no pin} 1} {hd_pair.mag hd_pump.mag shown.mag}}

# RINGS AROUND OTHER CELLS
# Mirrors and pairs the Makefile does not build, each in a ring of both types.

test guardring-cells-1 {rings of both types close around mirrors and pairs of other sizes} -body {
    set folder [file join $work cells]
    file delete -force $folder
    set cells {
        {olitile::mirror -dev nfet_01v8 -ratio 1:3 -l 1}
        {olitile::mirror -dev nfet_01v8_lvt -ratio 1:1 -w 1 -l 0.5}
        {olitile::mirror -dev pfet_01v8_lvt -ratio 1:16 -w 1 -l 0.5}
        {olitile::pair -dev pfet_01v8_lvt -pattern ABBA -dummies 2}
        {olitile::pair -dev nfet_01v8 -pattern ABAB -m 3 -dummies 0}}
    set script [list "source [file join $root tcl olitile.tcl]" "set olitile::build $folder" "addpath [file join $root mag]"]
    foreach command $cells {
        lappend script "set cell \[$command\]" \
            "olitile::netlist [string range [lindex $command 0] 9 end] [lrange $command 1 end]" \
            {olitile::guardring -cell $cell -type p+} \
            {olitile::guardring -cell $cell -type n+ -name ${cell}_nring}
    }
    olitile::magic_run [join $script \n] [file join $work magic_cells]
    set olitile::build $folder
    set results [olitile::ring_check_all]
    set olitile::build [file join $root build]
    list [dict size $results] [lsort -unique [dict values $results]]
} -result {10 {{}}}
