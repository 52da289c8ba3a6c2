package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# LISTED MISSES
# Each line names a test that is known to fail and why; it is run and reported, but does not fail CI.
set misses [dict create]
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests/misses: unreadable line: $line"
            exit 2
        }
        dict set misses $name $reason
    }
    close $handle
}

# RUN EVERY TEST FILE
tcltest::configure -singleproc 1 -testdir $here -verbose {body error}
set failedNames {}
rename tcltest::test tcltest::_test
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedNames $name
    }
}

# Each file's cleanupTests resets the counts, so they are added up first.
set totals [dict create Passed 0 Skipped 0]
rename tcltest::cleanupTests tcltest::_cleanupTests
proc tcltest::cleanupTests {args} {
    foreach kind {Passed Skipped} {
        dict incr ::totals $kind $::tcltest::numTests($kind)
    }
    uplevel 1 [list tcltest::_cleanupTests {*}$args]
}

foreach file [lsort [glob -directory $here *.test]] {
    set ::tcltest::currentFile $file
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "ERROR in [file tail $file]: $message"
        lappend failedNames "[file tail $file]:load"
        incr ::tcltest::numTests(Failed)
        incr ::tcltest::numTests(Total)
    }
}

# SUMMARY
set missed {}
set failed {}
foreach name $failedNames {
    if {[dict exists $misses $name]} {
        lappend missed $name
    } else {
        lappend failed $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failedNames} {
        puts "listed miss $name now passes: remove it from tests/misses"
        lappend failed $name
    }
}
foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
set passed [expr {[dict get $totals Passed] + $::tcltest::numTests(Passed)}]
set skipped [expr {[dict get $totals Skipped] + $::tcltest::numTests(Skipped)}]
puts "own tests: $passed passed, [llength $failed] failed, [llength $missed] listed misses, $skipped skipped"
exit [expr {[llength $failed] > 0 || $passed == 0}]
