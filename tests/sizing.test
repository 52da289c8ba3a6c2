package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test sizing]
file mkdir $work

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6 * max(1.0, abs($expected))}
}

# EQUATIONS AGAINST HAND VALUES

test sizing-hand-1 {unloaded output, six stages at 0.45 V} -body {
    near [olitile::sizing::unloaded 0.45 6] [expr {0.45 + 2.7 / 1.015}]
} -result 1

test sizing-hand-2 {droop, 100 nA from six stages of 10 pF at 100 kHz} -body {
    near [olitile::sizing::droop 6 100e-9 1e5 10e-12] 0.6
} -result 1

test sizing-hand-3 {leakage droop, 14 nA a switch} -body {
    near [olitile::sizing::leakage_droop 6 14e-9 1e5 10e-12] 0.049
} -result 1

test sizing-hand-4 {area of six 10 pF capacitors} -body {
    near [olitile::sizing::area [lrepeat 6 10e-12]] [expr {693.0 * 60 * 1.015}]
} -result 1

test sizing-hand-5 {a garbled input is an error} -body {
    olitile::sizing::droop 6 100n 1e5 10e-12
} -returnCodes error -result {load is not a number: 100n}

# COMPARISON

test sizing-compare-1 {just inside and just past 5 %} -body {
    list [dict get [olitile::sizing::compare 1.0 1.0499 0.05] pass] \
        [dict get [olitile::sizing::compare 1.0 1.0501 0.05] pass] \
        [dict get [olitile::sizing::compare 1.0 0.9501 0.05] pass] \
        [dict get [olitile::sizing::compare 1.0 0.9499 0.05] pass]
} -result {1 0 1 0}

test sizing-compare-2 {a factor of two fails in both directions} -body {
    list [dict get [olitile::sizing::compare 0.6 1.2 0.05] pass] [dict get [olitile::sizing::compare 1.2 0.6 0.05] pass]
} -result {0 0}

test sizing-compare-3 {a swapped sign fails} -body {
    dict get [olitile::sizing::compare 0.6 -0.6 0.05] pass
} -result 0

test sizing-compare-4 {a prediction of zero is an error} -body {
    olitile::sizing::compare 0 0.1 0.05
} -returnCodes error -result {a prediction of zero cannot be compared}

# FIGURES

test sizing-report-1 {a missing report is an error} -body {
    olitile::sizing::report_figure [file join $work none.json] dickson6.area_um2
} -returnCodes error -match glob -result {no report *none.json}

test sizing-report-2 {a non-numeric figure is an error} -body {
    set path [file join $work garbled.json]
    set handle [open $path w]
    puts $handle {{"figures": {"dickson6.area_um2": "n/a"}}}
    close $handle
    olitile::sizing::report_figure $path dickson6.area_um2
} -returnCodes error -result {dickson6.area_um2 is not a number: n/a}

test sizing-report-3 {a report that is not JSON is an error} -body {
    set path [file join $work broken.json]
    set handle [open $path w]
    puts $handle "figures: dickson6.area_um2 41683"
    close $handle
    olitile::sizing::report_figure $path dickson6.area_um2
} -returnCodes error -match glob -result {report * is not JSON}

test sizing-report-4 {a missing figure is an error} -body {
    set path [file join $work other.json]
    set handle [open $path w]
    puts $handle {{"figures": {"mim2p.area_um2": 1052.7}}}
    close $handle
    olitile::sizing::report_figure $path dickson6.area_um2
} -returnCodes error -match glob -result {report * has no figure dickson6.area_um2}

test sizing-bench-1 {a missing bench figure is an error} -body {
    olitile::sizing::bench_figures "vout_unloaded = 3.05\n" {vout_unloaded vout_50n}
} -returnCodes error -result {no figure vout_50n in the bench output}

test sizing-bench-2 {a garbled bench figure is an error} -body {
    olitile::sizing::bench_figures "vout_unloaded = nan\n" {vout_unloaded}
} -returnCodes error -result {vout_unloaded is not a number: nan}
