package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test det_fall]
file mkdir $work

# COUNTING OF DET_FALL
# The bench runs on a stand-in for leveldet whose OUT and switch follow given
# states, 1 for high or on. Each list holds the times, in ms, at which a state
# changes, starting from 0. The bench falls at 3 to 68 ms (10 V/s), 71 to
# 586 ms (1 V/s) and 589 to 594 ms (the step), each from OUT high.

set clean {0.5 30 68.5 300 586.5 589.02}

proc states {name changes} {
    set points "0 0"
    set level 0
    foreach change $changes {
        set at [format %.6gm $change]
        set after [format %.6gm [expr {$change + 0.001}]]
        append points " $at $level"
        set level [expr {1 - $level}]
        append points " $after $level"
    }
    return "V$name $name VSS pwl($points)"
}

proc fall_figures {tag out switch {cell leveldet}} {
    global root work
    set handle [open [file join $root benches det_fall.sp]]
    set deck [read $handle]
    close $handle
    set stand_in [join [list \
        ".subckt $cell VDD VSS OUT OUTB VLOAD" \
        [states high $out] \
        [states on $switch] \
        "Bout OUT VSS V=v(VDD,VSS)*v(high,VSS)" \
        "Boutb OUTB VSS V=v(VDD,VSS)*(1 - v(high,VSS))" \
        "Bswitch VLOAD VSS V=v(VDD,VSS)*v(on,VSS)" \
        ".ends $cell" ""] \n]
    set deck [string map [list "\n.control\n" "\n$stand_in\n.control\n"] $deck]
    set folder [file join $work $tag]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec env HOME=$folder ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    olitile::sizing::bench_figures $output {toggles out_slow sw_step}
}

test det-fall-1 {one OUT fall and one switch change a fall count nothing} -body {
    dict get [fall_figures clean $clean $clean] toggles
} -result 0

test det-fall-2 {OUT rising and falling again in the slow fall counts two} -body {
    set out [linsert $clean 4 300.5 301]
    set figures [fall_figures slow $out $out]
    list [dict get $figures out_slow] [dict get $figures toggles]
} -result {3 4}

test det-fall-3 {the switch turning on again after the step counts two, with OUT falling once} -body {
    set switch [linsert $clean end 589.1 589.13]
    set figures [fall_figures step $clean $switch]
    list [dict get $figures sw_step] [dict get $figures toggles]
} -result {3 2}

test det-fall-4 {a fall in which OUT never falls counts one, and so does its switch} -body {
    set late {0.5 69 586.5 589.02}
    set out {0.5 300 586.5 589.02}
    dict get [fall_figures late $out $late] toggles
} -result 3

test det-fall-5 {a run without the cell prints no figure} -body {
    fall_figures missing $clean $clean nocell
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
