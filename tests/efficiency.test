package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]

proc bench_text {lines} {
    join $lines \n
}

# CHECK AGAINST THE BOUND

test efficiency-check-1 {a figure just under the bound passes} -body {
    set result [olitile::sizing::efficiency_check [bench_text {{efficiency = 42.8561} {sc_limit = 42.8571}}]]
    format %.4f [dict get $result margin]
} -result 0.0010

test efficiency-check-2 {a figure just past the bound fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency = 42.8581} {sc_limit = 42.8571}}]
} -returnCodes error -result {efficiency 42.8581 % is above the switched-capacitor bound 42.8571 %}

test efficiency-check-3 {the figure that credits returned clock charge fails} -body {
    olitile::sizing::efficiency_check [bench_text {
        {pin                 =  1.532089e-06 from=  2.900000e-03 to=  3.000000e-03}
        {pout                =  7.068477e-07 from=  2.900000e-03 to=  3.000000e-03}
        {efficiency = 46.1362}
        {sc_limit = 42.8571}
    }]
} -returnCodes error -result {efficiency 46.1362 % is above the switched-capacitor bound 42.8571 %}

test efficiency-check-4 {a missing bound fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency = 41.1042}}]
} -returnCodes error -result {no figure sc_limit in the bench output}

test efficiency-check-5 {empty output fails} -body {
    olitile::sizing::efficiency_check ""
} -returnCodes error -result {no figure efficiency in the bench output}

test efficiency-check-6 {a garbled figure fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency = 41.1%} {sc_limit = 42.8571}}]
} -returnCodes error -result {efficiency is not a number: 41.1%}

test efficiency-check-7 {a line that does not parse fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency: 41.1042} {sc_limit = 42.8571}}]
} -returnCodes error -result {no figure efficiency in the bench output}

test efficiency-check-8 {a figure of nan fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency = nan} {sc_limit = 42.8571}}]
} -returnCodes error -result {efficiency is not a number: nan}

test efficiency-check-9 {a negative figure fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency = -41.1042} {sc_limit = 42.8571}}]
} -returnCodes error -result {efficiency -41.1042 % is not positive}

test efficiency-check-10 {an infinite bound fails} -body {
    olitile::sizing::efficiency_check [bench_text {{efficiency = 41.1042} {sc_limit = inf}}]
} -returnCodes error -result {sc_limit inf % is not a bound}

# EVERY POINT OF THE ROW
# One signoff run of the 15 points feeds the hand comparison below.

set runs [file join $root build signoff olitile.sim.pump_eff spec pump_eff]
set names {q_vin q_ph1 q_ph2 q_out efficiency sc_limit}

proc read_log {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "no run log in $folder"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test efficiency-sim-1 {pump_eff at or below the bound at all 15 points} -body {
    set config [file join $root signoff olitile.toml]
    if {[catch {exec signoff sim $config pump_eff --samples 0 -j 2 2>@1} output]} {
        error "signoff sim pump_eff failed: [lindex [split [string trim $output] \n] end]"
    }
    set folders [lsort [glob -nocomplain -type d -directory $runs *]]
    if {[llength $folders] != 15} {
        error "signoff sim pump_eff left [llength $folders] runs, not 15"
    }
    set failures {}
    foreach folder $folders {
        if {[catch {olitile::sizing::efficiency_check [read_log $folder]} result]} {
            lappend failures "[file tail $folder]: $result"
        } else {
            puts [format "%-22s efficiency %.3f %%, margin %.3f points" [file tail $folder] \
                [dict get $result efficiency] [dict get $result margin]]
        }
    }
    return $failures
} -result {}

# HAND COMPARISON AT TT 27 C
# VIN 0.6 V and VOUT 1.8 V are the held values of the bench. The charges are
# per clock cycle in pC, over the last 10 cycles of the run.

set stages 6
set capacitance 10.095 ;# pF, five 2.019 pF units

test efficiency-hand-1 {efficiency recomputed from the charges within 0.1 %} -body {
    set folder [glob -nocomplain -type d -directory $runs tt_temp_27*]
    if {[llength $folder] != 1} {
        error "no single run at tt 27 C under $runs"
    }
    set tt [olitile::sizing::bench_figures [read_log $folder] $names]
    dict with tt {
        set drawn [expr {$q_vin + $q_ph1 + $q_ph2}]
        set hand [expr {100.0 * 1.8 * $q_out / (0.6 * $drawn)}]
    }
    puts [format "hand: 100 * 1.8 V * %.4f pC / (0.6 V * %.4f pC) = %.3f %%, bench %s %%" \
        [dict get $tt q_out] $drawn $hand [dict get $tt efficiency]]
    set result [olitile::sizing::compare $hand [dict get $tt efficiency] 0.001]
    dict get $result pass
} -result 1

# In steady state only the output and leakage to VSS take net charge, and each
# phase lifts three flying capacitors that pass the output charge once a cycle.

test efficiency-hand-2 {VIN delivers the output charge within 1 %} -body {
    set result [olitile::sizing::compare [dict get $tt q_out] [dict get $tt q_vin] 0.01]
    puts "charge of VIN against the output: $result"
    dict get $result pass
} -result 1

test efficiency-hand-3 {each clock delivers three output charges within 10 %} -body {
    set expected [expr {3 * [dict get $tt q_out]}]
    set ph1 [olitile::sizing::compare $expected [dict get $tt q_ph1] 0.10]
    set ph2 [olitile::sizing::compare $expected [dict get $tt q_ph2] 0.10]
    puts "PH1 against three output charges: $ph1"
    puts "PH2 against three output charges: $ph2"
    list [dict get $ph1 pass] [dict get $ph2 pass]
} -result {1 1}

test efficiency-hand-4 {output charge from the pump equation within 5 %} -body {
    set predicted [expr {([olitile::sizing::unloaded 0.6 $stages] - 1.8) * $capacitance / $stages}]
    set result [olitile::sizing::compare $predicted [dict get $tt q_out] 0.05]
    puts "output charge against (unloaded - 1.8 V) * C / N: $result"
    dict get $result pass
} -result 1
