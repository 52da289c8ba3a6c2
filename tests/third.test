package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study third.tcl]

set core ".subckt leveldet VDD VSS OUT OUTB VLOAD\nXref VDD VSS PB NB detref\nXls1 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8\nXls2 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8\nXst ts VDD s1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4\nXhd OUTB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8\n.ends leveldet"
set reference ".subckt detref_b VDD VSS PB NB\nXp PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8\nXn NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4\n.ends detref_b"

# NETLIST

test third-assemble-1 {the reference is renamed to detref and follows the detector} -body {
    set text [third::assemble $core $reference]
    list [regexp -line -all {^\.subckt detref VDD VSS PB NB$} $text] [regexp -all {detref_b} $text] [regexp -line {^\.ends detref$} $text]
} -result {1 0 1}

test third-assemble-2 {a candidate without the detector's subcircuit is refused} -body {
    third::assemble [string map {".subckt leveldet" ".subckt leveldet2"} $core] $reference
} -returnCodes error -result {the candidate has no .subckt leveldet VDD VSS OUT OUTB VLOAD}

test third-assemble-3 {a candidate that places no reference is refused} -body {
    third::assemble [string map {" detref" " detref2"} $core] $reference
} -returnCodes error -result {the candidate places no detref}

test third-assemble-4 {a reference with other ports is refused} -body {
    third::assemble $core [string map {"VDD VSS PB NB" "VDD VSS PB"} $reference]
} -returnCodes error -result {the reference has no .subckt detref_NAME VDD VSS PB NB}

test third-assemble-5 {a missing candidate file is an error, and nothing is written} -body {
    set path [file join $root build test third_none.spice]
    file delete -force $path
    list [catch {third::write_netlist [file join $root benches study leveldet3_none.spice] \
        [file join $root benches study detref_a.spice] $path} message] $message [file exists $path]
} -result [list 1 "no file [file join $root benches study leveldet3_none.spice]" 0]

# VALUES

test third-values-1 {signoff's values table gives point, row and value} -body {
    third::values "row,where,value,unit,netlist\nresponse,tt temp=-10.0,0.2305,ms,schematic\nresponse,fs temp=85.0,0.06634,ms,schematic\n"
} -result {{tt -10} {response 0.2305} {fs 85} {response 0.06634}}

test third-values-2 {another header is refused} -body {
    third::values "row,value\nresponse,1"
} -returnCodes error -result {not a values table: row,value}

test third-values-3 {a line with a missing field is refused} -body {
    third::values "row,where,value,unit,netlist\nresponse,tt temp=27.0,0.1,ms"
} -returnCodes error -result {unreadable line: response,tt temp=27.0,0.1,ms}

test third-values-4 {a place without a temperature is refused} -body {
    third::values "row,where,value,unit,netlist\nresponse,tt,0.1,ms,schematic"
} -returnCodes error -result {unreadable place: tt}

test third-values-5 {a value that is not a number is refused} -body {
    third::values "row,where,value,unit,netlist\nresponse,tt temp=27.0,nan,ms,schematic"
} -returnCodes error -result {unreadable value in: response,tt temp=27.0,nan,ms,schematic}

test third-values-6 {a run's parameters follow the point, without the temperature} -body {
    third::values "row,where,value,unit,netlist\nsettle,tt level=1.4 ramp=10u temp=27.0,0.51,ms,schematic"
} -result {{tt 27 level=1.4 ramp=10u} {settle 0.51}}

test third-values-7 {a garbled setting is refused} -body {
    third::values "row,where,value,unit,netlist\nsettle,tt level temp=27.0,0.51,ms,schematic"
} -returnCodes error -result {unreadable place: tt level temp=27.0}

test third-table-2 {a setting picks its own runs} -body {
    set values [third::values "row,where,value,unit,netlist\nsettle,tt ramp=10u temp=27.0,0.5,ms,schematic\nsettle,tt ramp=10m temp=27.0,0,ms,schematic"]
    lindex [split [third::table $values settle %.1f ramp=10m] \n] 2
} -result {| tt | no value | 0.0 | no value |}

test third-printed-1 {run lines give their figures and a failed run gives none} -body {
    third::printed "det_step tt temp=27.0: t_on=0.005, response=0.23\ndet_step fs temp=-10.0: the measure t_on found nothing\nrow response, not measured" det_step
} -result {{tt 27} {t_on 0.005 response 0.23}}

test third-printed-2 {a log without a run of the bench is an error} -body {
    third::printed "det_iq tt temp=27.0: iq=0.2" det_step
} -returnCodes error -result {no run of det_step in the log}

test third-table-1 {a point without a value is marked, not left out} -body {
    set lines [split [third::table [dict create {tt 27} {response 0.5}] response %.2f] \n]
    list [lindex $lines 2] [lindex $lines 3]
} -result {{| tt | no value | 0.50 | no value |} {| ss | no value | no value | no value |}}

# BRANCH BUDGET

test third-supply-1 {devices on VDD are grouped, the reference's under ref.} -body {
    third::supply_devices [third::assemble $core $reference]
} -result {{ls m.xdut.xls1.msky130_fd_pr__pfet_01v8_lvt} {ls m.xdut.xls2.msky130_fd_pr__pfet_01v8_lvt} {hd m.xdut.xhd.msky130_fd_pr__pfet_01v8_lvt} {ref.p m.xdut.xref.xp.msky130_fd_pr__pfet_01v8_lvt}}

test third-supply-2 {a netlist with nothing on VDD is an error} -body {
    third::supply_devices ".subckt leveldet VDD VSS OUT OUTB VLOAD\nXa a b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends leveldet"
} -returnCodes error -result {no device on VDD}

test third-budget-1 {currents of one group add up in nA, whatever their sign} -body {
    third::budget {d0_12 -1e-9 d0_18 -2e-9 d1_12 3e-9 d1_18 1e-9} {{ls a} {ls b}}
} -result {ls {12 4.0 18 3.0}}

test third-budget-2 {a device without its reading is an error} -body {
    third::budget {d0_12 -1e-9 d0_18 -2e-9 d1_12 3e-9} {{ls a} {lr b}}
} -returnCodes error -result {missing figure d1_18}

# COMMAND LINES
# Bad command lines stop before any run.

proc runner {script args} {
    global root
    set code [catch {exec tclsh [file join $root benches study $script] {*}$args 2>@1} output]
    list $code [lindex [split $output \n] 0]
}

test third-command-1 {an unknown attempt stops} -body {
    lindex [runner third.tcl nosuch] 1
} -match glob -result {unknown attempt nosuch, known: *}

test third-command-2 {an unknown bench stops} -body {
    runner third.tcl a3 -benches det_sweep,det_noise
} -result {1 {unknown bench det_noise, known: det_sweep det_iq det_step}}

test third-command-3 {a job count that is not a whole number stops} -body {
    runner third.tcl a3 -jobs 0
} -result {1 {bad -jobs 0}}

test third-command-4 {a budget point without a temperature stops} -body {
    runner third.tcl a3 -budget tt
} -result {1 {bad point tt}}

# The writer's netlist places ma and mb as the pair cell Xpair, whose fifth
# node is the gate of mb. The runner stopped on it before it knew that form.
test third-command-6 {the VDD_min runner cuts s1 from mb in the writer's netlist} -body {
    set code [catch {exec tclsh [file join $root benches study junction.tcl] vddmin -points tt/27 -parallel 1 -tag test_writer 2>@1} output]
    list $code [regexp {\| tt \| not run \| vdd_up [0-9.]+ vdd_min [0-9.]+ low_excess -?[0-9.]+ \| not run \|} $output]
} -result {0 1}

test third-command-5 {the VDD_min runner stops on a missing netlist} -body {
    runner junction.tcl vddmin -netlist [file join $root build test none.spice]
} -result [list 1 "no netlist [file join $root build test none.spice]"]

# DET_STEP ON A CANDIDATE
# One point of det_step on the candidate's schematic with reference a,
# through signoff sim, returning its figure response in ms.

proc step_response {attempt corner temperature args} {
    global root
    set folder [file join $root build test third $attempt]
    file mkdir $folder
    set netlist [third::write_netlist [file join $root benches study leveldet3_$attempt.spice] \
        [file join $root benches study detref_a.spice] [file join $folder leveldet.spice]]

    set out [file join $folder [join [list step $corner $temperature {*}$args] _]]
    file delete -force $out
    set command [list signoff sim [file join $root benches study third.toml] det_step --schematic \
        --samples 0 --corner $corner --at temp=$temperature -D netlist=$netlist --out $out -j 1]
    foreach setting $args {
        lappend command --at $setting
    }
    catch {exec {*}$command 2>@1} log
    set figures [dict values [third::printed $log det_step]]
    if {[llength $figures] != 1 || ![dict exists [lindex $figures 0] response]} {
        error "det_step gave no response at $corner $temperature C"
    }
    return [dict get [lindex $figures 0] response]
}

# With a 10 us step the response of attempt a3 at fs 27 C read 11.8 % away
# from the same run at 5 us, so the bench steps at most 2 us.
test third-step-1 {det_step response of a3 at fs 27 C moves less than 5 % when the step is halved} -body {
    set coarse [step_response a3 fs 27]
    set fine [step_response a3 fs 27 step=1u]
    expr {abs($coarse - $fine) <= 0.05 * $fine}
} -result 1

# HAND ESTIMATE OF THE RESPONSE
# At tt 27 C the up-step answer of a4 is the 1 us edge, r1 catching up with
# s1 and w rising to the threshold of i1n. Capacitances are from drawn areas
# (Cox 8.4 fF/um2, 0.5 fF for each drain junction on w). r1 carries the
# whole channel of the follower rt and a quarter of the pair gate ma, which
# is in weak inversion. The currents are the averages that the run showed
# over each part, net of the stack and of nw: 0.754 nA into r1 and 0.70 nA
# into w.
proc step_estimate {} {
    set cox 8.4e-15
    set rail [expr {$cox * 5 * 4 + $cox * 4 * 4 * 0.23}]
    set r1 [expr {$rail * 0.0683 / 0.754e-9}]
    set gate [expr {$cox * 1 * 1 + 4 * 0.5e-15}]
    set w [expr {$gate * 0.475 / 0.70e-9}]
    expr {(1e-6 + $r1 + $w) * 1e3}
}

test third-step-2 {the hand estimate lies within 30 % of det_step at tt 27 C} -body {
    set estimate [step_estimate]
    set figure [step_response a4 tt 27]
    list [expr {$figure >= 0.7 * $estimate && $figure <= 1.3 * $estimate}] [format %.4f $estimate]
} -result {1 0.0261}

# RAMPS FROM 0 V
# a4 pulsed OUT for 0.25 us at fs 85 C when VDD ramped to 1.0 V in 10 us,
# below every rising trip. a5 delays the gate of i1t and must not.

proc ramp_figures {attempt corner temperature level ramp} {
    global root
    set folder [file join $root build test third $attempt]
    file mkdir $folder
    set netlist [third::write_netlist [file join $root benches study leveldet3_$attempt.spice] \
        [file join $root benches study detref_a.spice] [file join $folder leveldet.spice]]

    set out [file join $folder [join [list ramp $corner $temperature $level $ramp] _]]
    file delete -force $out
    catch {exec signoff sim [file join $root benches study third.toml] det_ramp --schematic \
        --samples 0 --corner $corner --at temp=$temperature --at level=$level --at ramp=$ramp \
        -D netlist=$netlist --out $out -j 1 2>@1} log
    set figures [dict values [third::printed $log det_ramp]]
    if {[llength $figures] != 1 || ![dict exists [lindex $figures 0] out_peak]} {
        error "det_ramp gave no out_peak at $corner $temperature C"
    }
    return [lindex $figures 0]
}

test third-ramp-1 {det_ramp sees the pulse of a4 at fs 85 C on a 10 us ramp to 1.0 V} -body {
    set figures [ramp_figures a4 fs 85 1.0 10u]
    list [expr {[dict get $figures out_peak] > 0}] [dict get $figures vdd_on]
} -result {1 1}

test third-ramp-2 {a5 keeps OUT low on the same ramp} -body {
    set figures [ramp_figures a5 fs 85 1.0 10u]
    list [expr {[dict get $figures out_peak] < 0}] [dict get $figures vdd_on]
} -result {1 0}

cleanupTests
