package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test harness]

# SUMMARY LINE
# The runner is copied beside two small test files, one of which ends with
# cleanupTests as a standalone file does.

proc harness {files} {
    global root work
    file delete -force $work
    file mkdir $work
    file copy [file join $root tests all.tcl] $work
    dict for {name text} $files {
        set channel [open [file join $work $name] w]
        puts $channel "package require tcltest\nnamespace import ::tcltest::*\n$text"
        close $channel
    }
    set code [catch {exec tclsh [file join $work all.tcl] 2>@1} output]
    list $code [lsearch -inline -glob [split $output \n] {own tests:*}]
}

test harness-1 {counts of a file that calls cleanupTests are kept} -body {
    harness {
        a.test {test a-1 {} -body {expr 1} -result 1; test a-2 {} -body {expr 1} -result 1; cleanupTests}
        b.test {test b-1 {} -body {expr 1} -result 1}
    }
} -result {0 {own tests: 3 passed, 0 failed, 0 listed misses, 0 skipped}}

test harness-2 {a failing test fails the run whichever file it is in} -body {
    harness {
        a.test {test a-1 {} -body {expr 1} -result 2; cleanupTests}
        b.test {test b-1 {} -body {expr 1} -result 1}
    }
} -result {1 {own tests: 1 passed, 1 failed, 0 listed misses, 0 skipped}}

test harness-3 {a file that does not load fails the run} -body {
    harness {
        a.test {test a-1 {} -body {expr 1} -result 1}
        b.test {test b-1 {} -body {expr 1} -result 1 ; error garbled}
    }
} -result {1 {own tests: 2 passed, 1 failed, 0 listed misses, 0 skipped}}
