package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]

# The pump is six stages of five 2.02 pF units at 100 kHz.
set stages 6
set frequency 1e5
set capacitance [expr {5 * 2.019e-12}]
set figures {vout_unloaded vout_50n vout_150n}

# EQUATIONS AGAINST THE EXTRACTED PUMP

test sizing-sim-1 {unloaded output at tt 27 C within 5 %} -body {
    set tt [olitile::sizing::simulate pump_sizing tt "" $figures]
    set result [olitile::sizing::compare [olitile::sizing::unloaded 0.45 $stages] [dict get $tt vout_unloaded] 0.05]
    puts "unloaded output: $result"
    dict get $result pass
} -result 1

test sizing-sim-2 {droop of 100 nA at tt 27 C within 5 %} -body {
    set measured [expr {[dict get $tt vout_50n] - [dict get $tt vout_150n]}]
    set result [olitile::sizing::compare [olitile::sizing::droop $stages 100e-9 $frequency $capacitance] $measured 0.05]
    puts "droop: $result"
    dict get $result pass
} -result 1

test sizing-sim-3 {leakage droop at fs 85 C within 5 %} -body {
    set hot [olitile::sizing::simulate pump_sizing fs 85 $figures]
    set leak [olitile::sizing::simulate pump_leak fs 85 {ioff_pass}]
    set predicted [olitile::sizing::leakage_droop $stages [dict get $leak ioff_pass] $frequency $capacitance]
    set measured [expr {[dict get $tt vout_unloaded] - [dict get $hot vout_unloaded]}]
    set result [olitile::sizing::compare $predicted $measured 0.05]
    puts "leakage droop: $result (ioff [dict get $leak ioff_pass])"
    dict get $result pass
} -result 1

# AREA AGAINST SIGNOFF

test sizing-area-1 {area against signoff's figure within 5 %} -body {
    if {[catch {exec signoff run [file join $root signoff olitile.toml] --only lvs -j 2 2>@1} output]} {
        if {![string match "*SIGNOFF*" $output]} {
            error "signoff did not run: [lindex [split $output \n] end]"
        }
    }
    set area [olitile::sizing::report_figure [file join $root build signoff olitile report.json] dickson6.area_um2]
    set result [olitile::sizing::compare [olitile::sizing::area [lrepeat $stages $capacitance]] $area 0.05]
    puts "area: $result"
    dict get $result pass
} -result 1
