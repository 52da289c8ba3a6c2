#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here study.tcl]
source [file join $root tcl olitile.tcl]

# Forced imbalance: the step of r1 when the reference stack carries 10 % more
# or less current, three diodes and the junction, (3n + 1)*kT/q*ln(1.1) with the
# slope factor n taken as 1.3 (12.1 mV at 27 C). The pair alone needs about
# 6 mV at tt 27 C, because the fail-safe leg ne sinks a share of the tail.
set slopeFactor 1.3

set corners {tt ss ff sf fs}
set temperatures {-10 27 85}

# BENCHES

set benches {
    vddmin {
        deck det_vddmin.spice
        figures {vdd_up vdd_min low_excess}
        hold 0.04
        steps 8
    }
}

# NETLIST
# Two copies of the detector, with the gates of mb cut from s1 and driven from
# r1 less (high) or plus (low) DELTA volts. TEXT is the writer's netlist, in
# which mb is the second device of the pair cell Xpair, or an assembled
# candidate of the third study; any other subcircuit in it is kept once.

proc forced_netlist {delta text} {
    set detector {}
    set others {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt leveldet } $line]} {
            set inside 1
        }
        if {$inside} {
            lappend detector $line
        } else {
            lappend others $line
        }
        if {$inside && [regexp {^\.ends} $line]} {
            set inside 0
        }
    }
    if {[llength $detector] == 0} {
        error "the netlist has no .subckt leveldet"
    }
    set copies {}
    foreach {suffix sign} {high - low +} {
        set lines {}
        set cut 0
        foreach line $detector {
            if {[regexp {^\.subckt leveldet } $line]} {
                set line [string map [list ".subckt leveldet " ".subckt leveldet_$suffix "] $line]
            } elseif {[regexp {^\.ends} $line]} {
                lappend lines "Bforce sforce VSS V=v(r1)$sign[format %.6g $delta]"
                set line ".ends leveldet_$suffix"
            } elseif {[regexp {^(Xmb\S*) (\S+) s1 (.*)$} $line -> name drain rest]} {
                set line "$name $drain sforce $rest"
                incr cut
            } elseif {[regexp {^(Xpair \S+ \S+ \S+ \S+) s1 (.*leveldet_pair)$} $line -> head rest]} {
                set line "$head sforce $rest"
                incr cut
            }
            lappend lines $line
        }
        if {$cut == 0} {
            error "the netlist has no mb device on s1"
        }
        lappend copies [join $lines \n]
    }
    return [join [concat $copies $others] \n]
}

# COMMAND LINE

lassign [study::command_line $argv $benches bench [dict create -points {} -hold 1 -tag {} -parallel 3 -netlist {}] {} \
    "usage: tclsh benches/study/junction.tcl BENCH ?-points tt/27,ss/-10? ?-hold FACTOR? ?-tag NAME? ?-parallel N? ?-netlist FILE?"] bench options
set factor [dict get $options -hold]
if {![string is double -strict $factor] || $factor <= 0} {
    puts stderr "bad -hold $factor"
    exit 2
}
set parallel [dict get $options -parallel]
if {![string is integer -strict $parallel] || $parallel < 1} {
    puts stderr "bad -parallel $parallel"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}

set points {}
if {[dict get $options -points] eq ""} {
    foreach corner $corners {
        foreach temperature $temperatures {
            lappend points [list $corner $temperature]
        }
    }
} else {
    foreach point [split [dict get $options -points] ,] {
        if {[llength [split $point /]] != 2} {
            puts stderr "bad point $point"
            exit 2
        }
        lappend points [split $point /]
    }
}

if {[dict get $options -netlist] eq ""} {
    set detector [olitile::leveldet_netlist [olitile::leveldet_check {-trip 1.2 -hyst 0.1}]]
} elseif {[file exists [dict get $options -netlist]]} {
    set channel [open [dict get $options -netlist]]
    set detector [read $channel]
    close $channel
} else {
    puts stderr "no netlist [dict get $options -netlist]"
    exit 2
}

# JOBS

set setting [dict get $benches $bench]
set hold [expr {[dict get $setting hold]*$factor}]
set step [expr {$hold/([dict get $setting steps]*$factor)}]
lassign [study::staircase [study::levels 300 1400 10] $hold $step] pwl stop
set channel [open [file join $here [dict get $setting deck]]]
set template [read $channel]
close $channel

set runFolder [file join $root build study junction [dict get $options -tag]]
set jobs {}
foreach point $points {
    lassign $point corner temperature
    set folder [file join $runFolder "${corner}_$temperature"]
    file delete -force $folder
    file mkdir $folder
    set delta [expr {(3*$slopeFactor + 1)*8.617333e-5*($temperature + 273.15)*log(1.1)}]
    set map [dict create PDK_ROOT $env(PDK_ROOT) CORNER $corner TEMP $temperature \
        STAIRCASE $pwl TSTOP [format %.6g $stop] TSTEP [format %.6g $step] HOLD [format %g $hold]]
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel [study::substitute $template $map]
    close $channel
    set channel [open [file join $folder forced.spice] w]
    puts $channel [forced_netlist $delta $detector]
    close $channel

    # The kit's models expect ngspice in HSPICE compatibility mode, set before
    # the deck is read.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    lappend jobs [dict create name "${corner}_$temperature" corner $corner temperature $temperature folder $folder]
}

set finished [study::run_jobs $jobs $parallel]

# REPORT
# A crashed run or a missing figure shows as failed in the table.

set cells [dict create]
set slowest 0
foreach job $finished {
    set key "[dict get $job corner] [dict get $job temperature]"
    set slowest [expr {max($slowest, [dict get $job seconds])}]
    set figuresFile [file join [dict get $job folder] figures.txt]
    set text failed
    if {[dict get $job status] eq "ok" && [file exists $figuresFile]} {
        set channel [open $figuresFile]
        set content [read $channel]
        close $channel
        if {![catch {study::require [study::figures $content] [dict get $setting figures]} figures]} {
            set text ""
            foreach name [dict get $setting figures] {
                append text [format "%s %.3f " $name [dict get $figures $name]]
            }
        }
    }
    dict set cells $key [string trim $text]
}
puts "# $bench, hold factor $factor, [llength $points] points, slowest run [format %.1f $slowest] s"
puts [study::grid $cells $corners $temperatures]
