set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]

set failed 0
if {[catch {
    if {[llength $argv] == 0} {
        set results [olitile::ring_check_all]
    } else {
        set results [dict create]
        foreach path $argv {
            dict set results $path [olitile::ring_check $path]
        }
    }
} message]} {
    # An unreadable layout exits 2 without the failure line, so that a fault
    # run never takes a crash for a catch.
    puts "ring check error: $message"
    exit 2
}

dict for {cell problems} $results {
    if {[llength $problems] == 0} {
        puts "$cell: ring closed and tied"
        continue
    }
    set failed 1
    foreach problem $problems {
        puts "$cell: $problem"
    }
}
if {$failed} {
    puts "ring check failed"
    exit 1
}
