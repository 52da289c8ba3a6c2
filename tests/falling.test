package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test falling]
file mkdir $work

# STAND-IN
# Each bench runs on a stand-in for leveldet whose OUT and switch follow given
# states, 1 for high or on. Each list holds the times, in ms, at which a state
# changes, starting from 0.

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

proc stand_in_figures {bench names tag out switch {cell leveldet}} {
    global root work
    set handle [open [file join $root $bench]]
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
    olitile::sizing::bench_figures $output $names
}

# DET_FALL
# The bench falls at 3 to 68 ms (10 V/s), 71 to 586 ms (1 V/s) and 589 to
# 594 ms (the step), each from OUT high.

set clean {0.5 30 68.5 300 586.5 589.02}

proc fall_figures {tag out switch {cell leveldet}} {
    stand_in_figures benches/det_fall.sp {toggles out_slow sw_step} fall_$tag $out $switch $cell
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

# DET_HOLD
# At its default level of 1.03 V the bench holds VDD from 40 to 90 ms.

proc hold_figures {tag out switch {cell leveldet}} {
    stand_in_figures benches/study/det_hold.sp {out_hold sw_hold out_end} hold_$tag $out $switch $cell
}

test det-hold-1 {one fall during the hold counts one of each and ends low} -body {
    set figures [hold_figures once {0.5 60} {0.5 60}]
    list [dict get $figures out_hold] [dict get $figures sw_hold] [dict get $figures out_end]
} -result {1 1 0}

test det-hold-2 {a rise and a fall again after the first fall count three, and a fall before the hold counts none} -body {
    set figures [hold_figures again {0.5 60 61 62} {0.5 30}]
    list [dict get $figures out_hold] [dict get $figures sw_hold] [dict get $figures out_end]
} -result {3 0 0}

test det-hold-3 {a run without the cell prints no figure} -body {
    hold_figures missing {0.5 60} {0.5 60} nocell
} -returnCodes error -match glob -result {ngspice failed*}

# DET_DRAIN
# The supply goes at 20 ms and the run ends at 140 ms.

proc drain_figures {tag out switch {cell leveldet}} {
    stand_in_figures benches/study/det_drain.sp {out_drain sw_drain} drain_$tag $out $switch $cell
}

test det-drain-1 {one fall after the supply goes counts one of each} -body {
    set figures [drain_figures once {0.5 70} {0.5 69}]
    list [dict get $figures out_drain] [dict get $figures sw_drain]
} -result {1 1}

test det-drain-2 {the switch turning on again counts three, and changes before the supply goes count none} -body {
    set figures [drain_figures again {0.5 10 10.5 70} {0.5 10 10.5 69 80 81}]
    list [dict get $figures out_drain] [dict get $figures sw_drain]
} -result {1 3}

test det-drain-3 {a run without the cell prints no figure} -body {
    drain_figures missing {0.5 70} {0.5 69} nocell
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
