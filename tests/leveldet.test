package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test leveldet]
set reference [file join $root tests cases leveldet.spice]

proc bad {args} {
    global root
    set code [catch {olitile::leveldet {*}$args -name badleveldet} message]
    catch {olitile::netlist leveldet {*}$args -name badleveldet}
    set written [expr {[file exists [file join $root build mag badleveldet.mag]] || [file exists [file join $root build netlist badleveldet.spice]]}]
    list $code [llength [split $message \n]] $written $message
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# BAD INPUT

test leveldet-input-1 {an unknown option is named} -body {
    bad -tripp 1.2
} -result {1 1 0 {olitile::leveldet: unknown option -tripp}}

test leveldet-input-2 {an option without a value is named} -body {
    list [catch {olitile::leveldet -hyst 0.1 -trip} message] $message
} -result {1 {olitile::leveldet: option -trip needs a value}}

test leveldet-input-3 {a trip just off the characterised one, and garbled trips} -body {
    list [bad -trip 1.21] [lindex [bad -trip 1.19] 3] [lindex [bad -trip 1.2V] 3] [lindex [bad -trip {}] 3]
} -result {{1 1 0 {olitile::leveldet: -trip 1.21 is not a characterised trip (1.2 V)}} {olitile::leveldet: -trip 1.19 is not a characterised trip (1.2 V)} {olitile::leveldet: -trip 1.2V is not a characterised trip (1.2 V)} {olitile::leveldet: -trip  is not a characterised trip (1.2 V)}}

test leveldet-input-4 {the earlier hysteresis, others past the characterised one, and a garbled one} -body {
    list [bad -hyst 0.05] [lindex [bad -hyst 0.15] 3] [lindex [bad -hyst 0.11] 3] [lindex [bad -hyst hundred] 3]
} -result {{1 1 0 {olitile::leveldet: -hyst 0.05 is not a characterised hysteresis (0.1 V)}} {olitile::leveldet: -hyst 0.15 is not a characterised hysteresis (0.1 V)} {olitile::leveldet: -hyst 0.11 is not a characterised hysteresis (0.1 V)} {olitile::leveldet: -hyst hundred is not a characterised hysteresis (0.1 V)}}

test leveldet-input-7 {the characterised setting written another way is accepted} -body {
    lmap arguments {{-trip 1.20 -hyst .1} {-trip 1.2 -hyst 0.100}} {
        dict get [olitile::leveldet_check $arguments] name
    }
} -result {leveldet leveldet}

test leveldet-input-5 {names that are not cell names} -body {
    lmap name {2det det-a {det a}} {
        set code [catch {olitile::leveldet -name $name} message]
        list $code $message [file exists [file join $root build mag $name.mag]]
    }
} -result {{1 {olitile::leveldet: -name 2det is not a cell name} 0} {1 {olitile::leveldet: -name det-a is not a cell name} 0} {1 {olitile::leveldet: -name det a is not a cell name} 0}}

test leveldet-input-6 {names follow the setting} -body {
    lmap arguments {{} {-trip 1.2 -hyst 0.1} {-name det_a}} {
        dict get [olitile::leveldet_check $arguments] name
    }
} -result {leveldet leveldet det_a}

# NETLIST

test leveldet-netlist-1 {one instance a finger and a part, the pair as its own subcircuit, and no m=} -body {
    set parameters [olitile::leveldet_check {}]
    set fingers 0
    foreach group [olitile::leveldet_groups $parameters] {
        incr fingers [llength [olitile::leveldet_fingers $group]]
    }
    set text [olitile::leveldet_netlist $parameters]
    list [regexp -all -line -inline {^\.subckt .*$} $text] [regexp -inline -line {^Xpair .*$} $text] \
        $fingers [regexp -all -line {^X} $text] [regexp -nocase {\sm\s*=} $text]
} -result {{{.subckt leveldet_pair DA GA SA DB GB SB B} {.subckt leveldet VDD VSS OUT OUTB VLOAD}} {{Xpair da r1 tail db s1 tail VSS leveldet_pair}} 116 127 0}

test leveldet-netlist-2 {OUTB switches three more sense junctions onto the sense emitter through a pfet on its own well} -body {
    set text [olitile::leveldet_netlist [olitile::leveldet_check {}]]
    list [regexp -all -inline -line {^Xhs .*$} $text] [regexp -all -line {^Xqh[0-9] VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68$} $text]
} -result {{{Xhs eh OUTB es es sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5}} 3}

test leveldet-netlist-3 {the switch gate SG is driven from OUT, and no device but the driver's takes OUT or OUTB to the switch} -body {
    set text [olitile::leveldet_netlist [olitile::leveldet_check {}]]
    list [llength [regexp -all -inline -line {^Xsw[0-9]+ VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25$} $text]] \
        [regexp -all -inline -line {^X\S+ SG OUT .*$} $text] [regexp -all -line {^X\S+ VLOAD OUTB } $text]
} -result {20 {{Xgp SG OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4} {Xgn SG OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4}} 0}

# REFERENCE NETLIST

test leveldet-reference-1 {the written netlist matches the reference} -body {
    set written [olitile::netlist leveldet -trip 1.2 -hyst 0.1]
    olitile::netlist_compare $written $reference leveldet [file join $work match]
} -result 1

test leveldet-reference-2 {a hysteresis switch hanging from the sense node is caught} -body {
    set text [read_file $reference]
    set moved [regsub -line {^(xhsw emit_h OUTB) emit_s } $text {\1 s1 } text]
    set path [write_file [file join $work moved.spice] $text]
    list $moved [olitile::netlist_compare [olitile::netlist leveldet] $path leveldet [file join $work moved]]
} -result {1 0}

test leveldet-reference-3 {a PNP of the other size is caught} -body {
    set text [read_file $reference]
    set swapped [regsub -line {^(xqsense VSS VSS emit_s) \S+$} $text {\1 sky130_fd_pr__pnp_05v5_W3p40L3p40} text]
    set path [write_file [file join $work swapped.spice] $text]
    list $swapped [olitile::netlist_compare [olitile::netlist leveldet] $path leveldet [file join $work swapped]]
} -result {1 0}

test leveldet-reference-4 {a missing netlist is an error} -body {
    olitile::netlist_compare [file join $work none.spice] $reference leveldet [file join $work missing]
} -returnCodes error -match glob -result {no netlist *none.spice}

test leveldet-reference-5 {a garbled netlist never matches} -body {
    set path [write_file [file join $work garbled.spice] ".subckt leveldet VDD VSS OUT OUTB VLOAD\nxpair da ref\n.ends"]
    set code [catch {olitile::netlist_compare [olitile::netlist leveldet] $path leveldet [file join $work garbled]} result]
    expr {$code == 1 || $result == 0}
} -result 1

# FLOOR PLAN
# The plan reads the pair's layout, so the pair is drawn once in Magic first.

set pairFolder ""
proc pair_build {} {
    global root work pairFolder
    if {$pairFolder eq ""} {
        set pairFolder [file normalize [file join $work pairbuild]]
        file delete -force $pairFolder
        set pair [olitile::leveldet_pair_parameters [olitile::leveldet_check {}]]
        olitile::magic_run [join [list \
            "source [file join $root tcl olitile.tcl]" \
            "set olitile::build [list $pairFolder]" \
            "olitile::pair -dev [dict get $pair dev] -w [dict get $pair w] -l [dict get $pair l] -m 1 -pattern ABAB -dummies 0 -name [dict get $pair name]"] \n] \
            [file join $pairFolder magic]
    }
    return $pairFolder
}

proc plan {arguments} {
    set kept $olitile::build
    set olitile::build [pair_build]
    olitile::leaf_forget [dict get [olitile::leveldet_check $arguments] pair]
    set code [catch {olitile::leveldet_plan [olitile::leveldet_check $arguments]} result options]
    set olitile::build $kept
    return -options $options $result
}

proc band_named {layout name} {
    foreach band [dict get $layout bands] {
        if {[dict get $band name] eq $name} {
            return $band
        }
    }
    error "no band $name"
}

test leveldet-plan-1 {every finger is placed once, with the three capacitors right of the PNPs and co last} -body {
    set layout [plan {}]
    set sense [band_named $layout detpnp]
    set first [lindex [dict get $sense capacitors] 0 end]
    list [llength [dict get $layout bands]] [lmap capacitor [dict get $sense capacitors] {lindex $capacitor 0}] \
        [expr {$first > [dict get $layout spineX es]}]
} -result {10 {cs cb co} 1}

test leveldet-plan-2 {a floor plan that leaves out one string is refused} -body {
    rename olitile::leveldet_bands olitile::leveldet_bands_kept
    proc olitile::leveldet_bands {parameters} {
        set bands [olitile::leveldet_bands_kept $parameters]
        lset bands 3 2 1 [lrange [lindex $bands 3 2 1] 1 end]
        return $bands
    }
    set code [catch {plan {}} message]
    rename olitile::leveldet_bands {}
    rename olitile::leveldet_bands_kept olitile::leveldet_bands
    list $code $message
} -result {1 {olitile::leveldet: the bands draw 115 fingers, the netlist has 116}}

test leveldet-plan-3 {the spine of Q lands on the tap of its own n-well} -body {
    set layout [plan {}]
    set stacks [band_named $layout stacks]
    set x [dict get $layout spineX Q]
    lassign [lsearch -inline -index 0 [dict get $stacks taps] Q] - x1 x2
    list [expr {$x1 + 0.2 <= $x && $x <= $x2 - 0.2}] [llength [lsearch -all -index 0 [dict get $stacks taps] VSS]]
} -result {1 1}

test leveldet-plan-4 {the output spines stand east of w, and VSS lies between s1 and r1} -body {
    set spines [dict get [plan {}] spineX]
    list [expr {min([dict get $spines OUT], [dict get $spines OUTB]) > [dict get $spines w]}] \
        [expr {[dict get $spines s1] < [dict get $spines VSS] && [dict get $spines VSS] < [dict get $spines r1]}]
} -result {1 1}

test leveldet-plan-5 {a joined string shares its first contact and needs no track there} -body {
    set plan [olitile::strings_plan [list {a nfet_01v8_lvt 2 0.5 a {a b} {a}} {b nfet_01v8_lvt 2 0.5 b {b c} {b} joined}] VSS]
    lassign [dict get $plan islands] first second
    list [expr {abs([dict get $second x] - [dict get $first x] - [dict get $first width] + 0.29) < 1e-9}] \
        [lsort -unique [lmap point [dict get $plan points] {lindex $point 0}]]
} -result {1 {a c}}

test leveldet-plan-6 {a string of another width cannot be joined} -body {
    olitile::strings_plan [list {a nfet_01v8_lvt 2 0.5 a {a b} {a}} {b nfet_01v8_lvt 4 0.5 b {b c} {b} joined}] VSS
} -returnCodes error -result {string b cannot share its end with the string before it}

test leveldet-plan-7 {co ahead of cb is refused, since its top plate leaves to the right} -body {
    rename olitile::leveldet_bands olitile::leveldet_bands_kept
    proc olitile::leveldet_bands {parameters} {
        set bands [olitile::leveldet_bands_kept $parameters]
        lset bands 0 3 {cs co cb}
        return $bands
    }
    set code [catch {plan {}} message]
    rename olitile::leveldet_bands {}
    rename olitile::leveldet_bands_kept olitile::leveldet_bands
    list $code $message
} -result {1 {olitile::leveldet: capacitor co leaves to the right and must come last}}

test leveldet-plan-8 {the port tracks run VDD, OUTB, OUT and VLOAD from the south, so that OUT lies between OUTB and VLOAD} -body {
    set ports [dict get [plan {}] portY]
    lsort -real -stride 2 -index 1 $ports
} -match glob -result {VDD * OUTB * OUT * VLOAD *}

test leveldet-plan-9 {port tracks that leave out OUT, or add a net that is no port, are refused} -body {
    set kept $olitile::detectorLayout
    set results {}
    foreach tracks {{VDD OUTB VLOAD} {VDD OUTB OUT VLOAD w}} {
        dict set olitile::detectorLayout portTracks $tracks
        lappend results [catch {plan {}} message] $message
    }
    set olitile::detectorLayout $kept
    set results
} -result {1 {olitile::leveldet: the port tracks are VDD OUTB VLOAD, the ports other than VSS are OUT OUTB VDD VLOAD} 1 {olitile::leveldet: the port tracks are VDD OUTB OUT VLOAD w, the ports other than VSS are OUT OUTB VDD VLOAD}}

# LAYOUT

test leveldet-layout-1 {ports are labelled in order on metal at the west edge} -body {
    set folder [file normalize [file join $work layout]]
    file delete -force $folder
    olitile::magic_run [join [list \
        "source [file join $root tcl olitile.tcl]" \
        "set olitile::build [list $folder]" \
        "addpath [file join $root mag]" \
        "olitile::leveldet -name det_small"] \n] [file join $folder magic]
    set layout [olitile::layout_read [file join $folder mag det_small.mag]]
    set ports {}
    foreach label [dict get $layout labels] {
        if {[dict get $label port] > 0} {
            lassign [dict get $label box] x1
            lappend ports [list [dict get $label port] [dict get $label name] [dict get $label layer] [expr {$x1 == 0}]]
        }
    }
    list [lsort -integer -index 0 $ports] [lsort [lmap use [dict get $layout uses] {dict get $use cell}]]
} -result {{{1 VDD metal2 1} {2 VSS metal1 1} {3 OUT metal2 1} {4 OUTB metal2 1} {5 VLOAD metal2 1}} {det_small_pair detpnp}}

# EXTRACTED OPERATING POINT
# DC operating point at VDD 1.25 V, tt 27 C, with VLOAD open.

proc operating_point {netlist folder} {
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    file delete -force $folder
    file mkdir $folder

    # The kit's models need HSPICE compatibility before the deck is read.
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    write_file [file join $folder deck.sp] [join [list \
        "leveldet operating point at VDD 1.25 V, tt 27 C" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file normalize $netlist]" \
        ".temp 27" \
        ".option gmin=1e-15" \
        "Vdd vdd 0 1.25" \
        "X1 vdd 0 out outb vload leveldet" \
        ".control" \
        "op" \
        "let s1 = v(x1.s1)" \
        "let r1 = v(x1.r1)" \
        "let vout = v(out)" \
        "let idd = -i(vdd)" \
        "print s1 r1 vout idd" \
        ".endc" \
        ".end"] \n]

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed} {
        set lines [split [string trim $output] \n]
        set first [lsearch -inline -nocase $lines *error*]
        error "ngspice did not run on $netlist: [expr {$first ne "" ? [string trim $first] : [lindex $lines end]}]"
    }
    olitile::sizing::bench_figures $output {s1 r1 vout idd}
}

# Problems of an extracted operating point against the schematic's: OUT must
# be within 0.1 V of VDD and both stack tops within 2 mV.
proc op_problems {extracted schematic} {
    set problems {}
    if {[dict get $extracted vout] < 1.15} {
        lappend problems "OUT at [dict get $extracted vout] V is not high"
    }
    foreach node {s1 r1} {
        set shift [expr {abs([dict get $extracted $node] - [dict get $schematic $node])}]
        if {$shift > 2e-3 + 1e-9} {
            lappend problems "$node moves [format %.2f [expr {$shift * 1e3}]] mV"
        }
    }
    return $problems
}

proc extract_leveldet {} {
    global root
    set netlist [file join $root build extracted leveldet.spice]
    file delete $netlist
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract [file join signoff olitile.toml] leveldet 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff extract failed: [lindex [split [string trim $output] \n] end]"
    }
    return $netlist
}

test leveldet-op-1 {the extracted detector holds OUT high with its stack tops within 2 mV of the schematic's} -body {
    set schematic [operating_point [olitile::netlist leveldet] [file join $work schematic]]
    set extracted [operating_point [extract_leveldet] [file join $work extracted]]
    puts "leveldet at 1.25 V: schematic $schematic, extracted $extracted"
    op_problems $extracted $schematic
} -result {}

test leveldet-op-2 {2 mV passes, 2.1 mV and OUT just under 1.15 V fail} -body {
    set schematic {s1 0.8200 r1 0.8480 vout 1.25 idd 2.7e-10}
    list [op_problems {s1 0.8220 r1 0.8460 vout 1.15 idd 2.7e-10} $schematic] \
        [op_problems {s1 0.8221 r1 0.8480 vout 1.1499 idd 2.7e-10} $schematic]
} -result {{} {{OUT at 1.1499 V is not high} {s1 moves 2.10 mV}}}

test leveldet-op-3 {a garbled netlist is an error} -body {
    set path [write_file [file join $work garbled_op.spice] ".subckt leveldet VDD VSS OUT OUTB VLOAD\nX0 OUT VDD VSS sky130_fd_pr__nfet_01v8 W=1"]
    operating_point $path [file join $work garbled_op]
} -returnCodes error -match regexp -result {^(ngspice did not run on .*garbled_op|no figure s1)}

test leveldet-op-4 {a missing netlist is an error} -body {
    operating_point [file join $work none.spice] [file join $work missing_op]
} -returnCodes error -match glob -result {no netlist *}
