package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs make -n in the project with PDK_ROOT set to VALUE, or unset when VALUE
# is empty, and returns the exit code and the last line of make's output.
proc make_with {value args} {
    global root
    set environment [expr {$value eq "" ? {env -u PDK_ROOT} : [list env PDK_ROOT=$value]}]
    set code [catch {exec {*}$environment make -n --no-print-directory -C $root {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited abnormally}]
    list $code [lindex $lines end]
}

# KIT

test make-kit-1 {make without PDK_ROOT stops at the start and names it} -body {
    make_with ""
} -match glob -result {1 {Makefile:*: \*\*\* PDK_ROOT is not set; export PDK_ROOT as the folder that holds sky130A.  Stop.}}

test make-kit-2 {make with a PDK_ROOT that holds no kit stops at the start} -body {
    make_with /nokit
} -match glob -result {1 {Makefile:*: \*\*\* no Magic set-up at /nokit/sky130A/libs.tech/magic/sky130A.magicrc; PDK_ROOT must be the folder that holds sky130A.  Stop.}}

test make-kit-3 {make clean needs no kit} -body {
    make_with "" clean
} -result {0 {rm -rf build}}

test make-kit-4 {make test passes the core count to signoff} -body {
    set code [catch {exec env PDK_ROOT=$::env(PDK_ROOT) make -n --no-print-directory -C $root test JOBS=3 2>@1} output]
    list $code [regexp {signoff run signoff/olitile.toml -j 3;} $output]
} -result {0 1}
