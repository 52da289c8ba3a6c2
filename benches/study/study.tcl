namespace eval study {
    namespace export substitute figures require judge grid
}

# TEMPLATES

# Replaces every @KEY@ token of TEXT from MAP (KEY -> value) and stops on a
# token that MAP does not cover, because ngspice would read it as a node name.
proc study::substitute {text map} {
    set pairs {}
    dict for {key value} $map {
        lappend pairs "@$key@" $value
    }
    set result [string map $pairs $text]
    if {[regexp {@[A-Za-z0-9_]+@} $result token]} {
        error "no value for $token"
    }
    return $result
}

# COMMAND LINE
# A runner takes one of KNOWN as its first word, then option value pairs from
# DEFAULTS. Options in LISTS are split at commas, and an empty -tag becomes the
# first word. A bad command line prints USAGE or the reason and exits with 2.

proc study::command_line {arguments known kind defaults lists usage} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    set first [lindex $arguments 0]
    if {![dict exists $known $first]} {
        puts stderr "unknown $kind $first, known: [dict keys $known]"
        exit 2
    }
    set options $defaults
    foreach {option value} [lrange $arguments 1 end] {
        if {![dict exists $options $option]} {
            puts stderr $usage
            exit 2
        }
        if {$option in $lists} {
            set value [split $value ,]
        }
        dict set options $option $value
    }
    if {[dict exists $options -tag] && [dict get $options -tag] eq ""} {
        dict set options -tag $first
    }
    return [list $first $options]
}

# STAIRCASE
# Supply levels in mV from 0 to 1.95 V and back, in 50 mV steps except from
# LOW up to HIGH, where they are STEP apart.

proc study::levels {low high step} {
    set up {}
    for {set mv 0} {$mv < $low} {incr mv 50} {
        lappend up $mv
    }
    for {set mv $low} {$mv < $high} {incr mv $step} {
        lappend up $mv
    }
    for {set mv $high} {$mv <= 1950} {incr mv 50} {
        lappend up $mv
    }
    return [concat $up [lreverse [lrange $up 0 end-1]]]
}

# Each level held HOLD seconds after an edge of EDGE. Returns the PWL text, the
# stop time and the end of each level's hold.
proc study::staircase {levels hold edge} {
    set points {}
    set ends {}
    set time 0.0
    set index 0
    foreach mv $levels {
        set volts [expr {$mv/1000.0}]
        if {$index > 0} {
            set time [expr {$time + $edge}]
        }
        lappend points [format "%.6g %.4f" $time $volts]
        set time [expr {$time + $hold}]
        lappend points [format "%.6g %.4f" $time $volts]
        lappend ends $time
        incr index
    }
    return [list [join $points " "] $time $ends]
}

# FIGURES

proc study::figures {text} {
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "line $number does not parse: $line"
        }
        if {[dict exists $result $name]} {
            error "line $number repeats $name"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc study::require {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "missing figure $name"
        }
    }
    return $figures
}

# JUDGEMENT

# POINTS maps a point name to its figure. A value that is not a number stands
# for a failed run and always fails. Returns the worst point, its value and
# pass (1 or 0).
proc study::judge {points limit} {
    if {[dict size $points] == 0} {
        error "no points to judge"
    }
    set worst ""
    set worstValue ""
    dict for {point value} $points {
        if {![string is double -strict $value]} {
            return [dict create worst $point value $value pass 0]
        }
        if {$worst eq "" || $value < $worstValue} {
            set worst $point
            set worstValue $value
        }
    }
    return [dict create worst $worst value $worstValue pass [expr {$worstValue >= $limit}]]
}

# TABLES

# VALUES maps "corner temperature" to the text of one cell.
proc study::grid {values corners temperatures {unit "°C"}} {
    set lines {}
    set header "| Corner |"
    set rule "|---|"
    foreach temperature $temperatures {
        append header " $temperature $unit |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach corner $corners {
        set row "| $corner |"
        foreach temperature $temperatures {
            if {[dict exists $values "$corner $temperature"]} {
                append row " [dict get $values "$corner $temperature"] |"
            } else {
                append row " not run |"
            }
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# RUNS
# Runs every job (a dict with a folder holding deck.spice) with up to PARALLEL
# ngspice processes, one thread each, and returns the jobs with their status
# and seconds.

namespace eval study {
    variable queue {}
    variable running 0
    variable finished {}
    variable parallel 1
    variable done 0
}

proc study::run_jobs {jobs parallel} {
    variable queue $jobs
    variable running 0
    variable finished {}
    set study::parallel $parallel
    variable done 0
    study::dispatch
    if {[llength $jobs] > 0} {
        vwait study::done
    }
    return $finished
}

proc study::launch {job} {
    variable running
    set saved [pwd]
    cd [dict get $job folder]
    set channel [open |[list ngspice -b deck.spice 2>@1] r]
    cd $saved
    fconfigure $channel -blocking 0
    dict set job start [clock milliseconds]
    dict set job log [open [file join [dict get $job folder] ngspice.out] w]
    fileevent $channel readable [list study::finish $channel $job]
    incr running
}

proc study::finish {channel job} {
    variable running
    variable finished
    puts -nonewline [dict get $job log] [read $channel]
    if {![eof $channel]} {
        return
    }
    close [dict get $job log]
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited abnormally: [lindex [split $message \n] 0]"
    }
    dict set job seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
    dict set job status $status
    lappend finished $job
    incr running -1
    study::dispatch
}

proc study::dispatch {} {
    variable queue
    variable running
    variable parallel
    variable done
    while {$running < $parallel && [llength $queue] > 0} {
        study::launch [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {$running == 0 && [llength $queue] == 0} {
        set done 1
    }
}
