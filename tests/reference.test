package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study reference.tcl]

# POINTS

test reference-points-1 {no points gives the 15 corners and temperatures} -body {
    set points [reference::points {}]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {15 {tt -10} {fs 85}}

test reference-points-2 {a corner and a temperature give one point} -body {
    reference::points {sf/-10 tt/27}
} -result {{sf -10} {tt 27}}

test reference-points-3 {an unknown corner is an error} -body {
    reference::points {sx/27}
} -returnCodes error -result {bad point sx/27}

test reference-points-4 {a point without a temperature is an error} -body {
    reference::points {tt}
} -returnCodes error -result {bad point tt}

test reference-points-5 {a temperature that is not a number is an error} -body {
    reference::points {tt/warm}
} -returnCodes error -result {bad point tt/warm}

# SUPPLY

test reference-supply-1 {a ramp marks its end and runs on after it} -body {
    set supply [reference::supply {level 1.4 edge 10e-6} 10e-3]
    list [dict get $supply pwl] [dict get $supply mark] [dict get $supply stop]
} -result {{0 0 1e-05 1.4} 10e-6 0.01001}

test reference-supply-2 {a dip marks the end of its second rise} -body {
    set supply [reference::supply {level 1.4 edge 10e-6 before 5e-3 low 1e-3} 10e-3]
    list [dict get $supply pwl] [format %.6g [dict get $supply check]] [format %.6g [dict get $supply mark]]
} -result {{0 0 1e-05 1.4 0.00501 1.4 0.00502 0 0.00602 0 0.00603 1.4} 0.00602 0.00603}

test reference-supply-3 {a case without a level is an error} -body {
    reference::supply {edge 10e-6} 10e-3
} -returnCodes error -result {supply case has no level}

test reference-supply-4 {an edge that is not positive is an error} -body {
    reference::supply {level 1.4 edge 0} 10e-3
} -returnCodes error -result {bad supply case level 1.4 edge 0}

# SETTLING

test reference-settle-1 {a current inside the band from the mark on settles at once} -body {
    reference::settle 4e-3 10e-3 20e-3
} -result 0.0

test reference-settle-2 {settling is counted from the mark} -body {
    format %.6g [reference::settle 10.5e-3 10e-3 20e-3]
} -result 0.0005

test reference-settle-3 {a current outside the band just before the last hundredth settles} -body {
    format %.6g [reference::settle 19.89e-3 10e-3 20e-3]
} -result 0.00989

test reference-settle-4 {a current outside the band in the last hundredth never settles} -body {
    reference::settle 19.91e-3 10e-3 20e-3
} -returnCodes error -result {never settles}

test reference-settle-5 {a garbled time is an error} -body {
    reference::settle {} 10e-3 20e-3
} -returnCodes error -result {bad time }

# START

test reference-started-1 {half of the DC current at the mark starts} -body {
    dict get [reference::started 0.5 1.0 1.0 0.5 0.05] pass
} -result 1

test reference-started-2 {just under half of the DC current fails} -body {
    dict get [reference::started 0.499 1.0 1.0 0.5 0.05] pass
} -result 0

test reference-started-3 {a final current 5 % from the DC value passes} -body {
    dict get [reference::started 2.0 1.05 1.0 0.5 0.05] pass
} -result 1

test reference-started-4 {a final current just past 5 % from the DC value fails} -body {
    dict get [reference::started 2.0 0.949 1.0 0.5 0.05] pass
} -result 0

test reference-started-5 {no DC current is an error} -body {
    reference::started 1.0 1.0 0 0.5 0.05
} -returnCodes error -result {no DC current to compare with}

test reference-started-6 {a missing current is an error} -body {
    reference::started failed 1.0 1.0 0.5 0.05
} -returnCodes error -result {bad current failed}

# TEMPERATURE SPREAD

test reference-spread-1 {the larger current over the smaller} -body {
    reference::spread {-10 0.5 27 1.0 85 2.5}
} -result 5.0

test reference-spread-2 {a spread at the limit passes and one just past fails} -body {
    list [dict get [reference::upper {tt 5.0} 5.0] pass] [dict get [reference::upper {tt 5.01} 5.0] pass]
} -result {1 0}

test reference-spread-3 {a failed run is an error} -body {
    reference::spread {-10 failed 27 1.0}
} -returnCodes error -result {bad current failed at -10}

test reference-spread-4 {one temperature is an error} -body {
    reference::spread {27 1.0}
} -returnCodes error -result {fewer than two temperatures}

# UPPER LIMITS

test reference-upper-1 {the largest value is the worst} -body {
    reference::upper {{tt 27} 1.9 {ff 85} 2.1} 4.0
} -result {worst {ff 85} value 2.1 pass 1}

test reference-upper-2 {a value just past the limit fails} -body {
    dict get [reference::upper {{tt 27} 2.001} 2.0] pass
} -result 0

test reference-upper-3 {a failed run fails} -body {
    reference::upper {{tt 27} 1.0 {sf -10} failed} 2.0
} -result {worst {sf -10} value failed pass 0}

test reference-upper-4 {nothing to judge is an error} -body {
    reference::upper {} 2.0
} -returnCodes error -result {no points to judge}

# STATISTICS

test reference-statistics-1 {mean, sample sigma, least and greatest} -body {
    set stats [reference::statistics {1.0 2.0 3.0}]
    list [dict get $stats mean] [dict get $stats sigma] [dict get $stats least] [dict get $stats greatest]
} -result {2.0 1.0 1.0 3.0}

test reference-statistics-2 {one sample is an error} -body {
    reference::statistics {1.0}
} -returnCodes error -result {fewer than two samples}

test reference-statistics-3 {a garbled sample is an error} -body {
    reference::statistics {1.0 nan}
} -returnCodes error -result {bad sample nan}

# AREA

test reference-area-1 {gate areas add up over the device lines} -body {
    reference::area ".subckt x A B\nXa A B B B sky130_fd_pr__nfet_01v8 W=1 L=4   \$ one\nXb A B B B sky130_fd_pr__nfet_01v8 W=0.42 L=20\n.ends"
} -result {devices 2 area 12.4}

test reference-area-2 {a device without a length is an error} -body {
    reference::area "Xa A B B B sky130_fd_pr__nfet_01v8 W=1"
} -returnCodes error -result {no W and L in: Xa A B B B sky130_fd_pr__nfet_01v8 W=1}

test reference-area-3 {a netlist without devices is an error} -body {
    reference::area ".subckt x A B\n.ends"
} -returnCodes error -result {no devices}

# FIGURES OF A RUN

set work [file join $root build test reference]

proc figures_job {text status} {
    global work
    file delete -force $work
    file mkdir $work
    if {$text ne ""} {
        set channel [open [file join $work figures.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return [dict create folder $work status $status]
}

test reference-read-1 {the figures of a finished run are read} -body {
    reference::read_figures [figures_job "i_mark = 2.5\ni_stop = 1.0" ok] {i_mark i_stop}
} -result {i_mark 2.5 i_stop 1.0}

test reference-read-2 {a missing figure is an error} -body {
    reference::read_figures [figures_job "i_mark = 2.5" ok] {i_mark i_stop}
} -returnCodes error -result {missing figure i_stop}

test reference-read-3 {a figure that ngspice could not measure is an error} -body {
    reference::read_figures [figures_job "i_mark = 2.5\ni_stop =" ok] {i_mark i_stop}
} -returnCodes error -result {line 2 does not parse: i_stop =}

test reference-read-4 {a run without figures is an error} -body {
    reference::read_figures [figures_job "" ok] {i_mark}
} -returnCodes error -match glob -result {no figures written, see *ngspice.out}

test reference-read-5 {a crashed run is an error} -body {
    reference::read_figures [figures_job "i_mark = 2.5" "ngspice exited abnormally: x"] {i_mark}
} -returnCodes error -result {ngspice exited abnormally: x}

# COMMAND LINE
# Bad command lines stop before any run folder is written.

proc reference_runner {args} {
    global root
    set code [catch {exec tclsh [file join $root benches study reference.tcl] {*}$args 2>@1} output]
    list $code [lindex [split $output \n] 0]
}

test reference-runner-1 {an unknown candidate stops} -body {
    reference_runner detref_c
} -result {1 {unknown candidate detref_c, known: detref_a detref_b}}

test reference-runner-2 {an unknown bench stops} -body {
    reference_runner detref_a -bench dc,sweep
} -result {1 {unknown bench sweep}}

test reference-runner-3 {a bad point stops} -body {
    reference_runner detref_a -points tt/27,sx/85
} -result {1 {bad point sx/85}}

test reference-runner-4 {more than three runs at a time stop} -body {
    reference_runner detref_a -parallel 4
} -result {1 {bad -parallel 4, at most 3 runs at a time}}

test reference-runner-5 {fewer than two samples stop} -body {
    reference_runner detref_a -samples 1
} -result {1 {bad -samples 1}}

cleanupTests
