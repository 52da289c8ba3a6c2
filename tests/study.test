package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study study.tcl]

# FIGURES

test study-figures-1 {name = number lines give a dict} -body {
    study::figures "vout = 2.125\n\nvout_slope = -1.5e-04\n"
} -result {vout 2.125 vout_slope -0.00015}

test study-figures-2 {a garbled line is an error} -body {
    study::figures "vout = 2.125\nvout 2.0"
} -returnCodes error -result {line 2 does not parse: vout 2.0}

test study-figures-3 {a value that is not a number is an error} -body {
    study::figures "vout = nan"
} -returnCodes error -result {line 1 does not parse: vout = nan}

test study-figures-4 {a repeated figure is an error} -body {
    study::figures "vout = 1\nvout = 2"
} -returnCodes error -result {line 2 repeats vout}

test study-figures-5 {a missing figure is an error} -body {
    study::require [study::figures "vout_slope = 0"] {vout vout_slope}
} -returnCodes error -result {missing figure vout}

test study-figures-6 {an empty run has no figures} -body {
    study::require [study::figures ""] {vout}
} -returnCodes error -result {missing figure vout}

# JUDGEMENT

test study-judge-1 {a point at the limit passes} -body {
    study::judge {{tt 27} 1.95 {sf -10} 2.3} 1.95
} -result {worst {tt 27} value 1.95 pass 1}

test study-judge-2 {a point just under the limit fails} -body {
    dict get [study::judge {{tt 27} 2.3 {sf -10} 1.949} 1.95] pass
} -result 0

test study-judge-3 {the worst point is found in either order} -body {
    list [dict get [study::judge {a 2.0 b 1.9} 1.0] worst] [dict get [study::judge {b 1.9 a 2.0} 1.0] worst]
} -result {b b}

test study-judge-4 {a failed run fails the judgement} -body {
    study::judge {{tt 27} 2.5 {fs 85} failed} 1.95
} -result {worst {fs 85} value failed pass 0}

test study-judge-5 {nothing to judge is an error} -body {
    study::judge {} 1.95
} -returnCodes error -result {no points to judge}

# TEMPLATES

test study-substitute-1 {a token without a value is an error} -body {
    study::substitute ".temp @TEMP@\n.lib @LIB@ tt" {TEMP 27}
} -returnCodes error -result {no value for @LIB@}

# VDD_MIN RUNNER
# Bad command lines stop before any run folder is written.

proc junction {args} {
    global root
    set code [catch {exec tclsh [file join $root benches study junction.tcl] {*}$args 2>@1} output]
    list $code [lindex [split $output \n] 0]
}

test study-junction-1 {an unknown bench stops} -body {
    junction vddmax
} -result {1 {unknown bench vddmax, known: vddmin}}

test study-junction-2 {a hold factor that is not positive stops} -body {
    junction vddmin -hold 0
} -result {1 {bad -hold 0}}

test study-junction-3 {a point without a temperature stops} -body {
    junction vddmin -points tt
} -result {1 {bad point tt}}

test study-junction-4 {an unknown option stops} -body {
    lindex [junction vddmin -corner tt] 0
} -result 1

test study-junction-5 {a parallel count that is not a whole number stops} -body {
    junction vddmin -parallel 1.5
} -result {1 {bad -parallel 1.5}}

# STAIRCASE

test study-staircase-1 {levels rise in coarse and fine steps to 1.95 V and fall back} -body {
    set levels [study::levels 300 400 10]
    list [llength $levels] [lrange $levels 5 7] [lindex $levels 16] [lindex $levels 47] [lindex $levels end]
} -result {95 {250 300 310} 400 1950 0}

test study-staircase-2 {each hold ends after its edge and the stop is the last end} -body {
    lassign [study::staircase {0 100 50} 0.5 0.25] pwl stop ends
    list $pwl $stop $ends
} -result {{0 0.0000 0.5 0.0000 0.75 0.1000 1.25 0.1000 1.5 0.0500 2 0.0500} 2.0 {0.5 1.25 2.0}}
