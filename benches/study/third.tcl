#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here study.tcl]

namespace eval third {
    variable corners {tt ss ff sf fs}
    variable temperatures {-10 27 85}

    # Figures of each product bench, as the study configuration names its rows.
    variable benches {
        det_sweep {trip_rise trip_fall hyst trip_shift i_load_off vdrop_on}
        det_iq {iq_below iq_above iq_high}
        det_step {response_on response_off response}
    }
}

# NETLIST
# A candidate is the detector's own subcircuit in
# benches/study/leveldet3_ATTEMPT.spice, which places the bias reference as
# detref. The reference comes from benches/study/detref_REFERENCE.spice and is
# renamed to detref, so that every candidate can take either reference.

proc third::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc third::assemble {core reference} {
    if {![regexp -line {^\.subckt leveldet VDD VSS OUT OUTB VLOAD\s*$} $core]} {
        error "the candidate has no .subckt leveldet VDD VSS OUT OUTB VLOAD"
    }
    if {![regexp -line {^X\S+ .* detref\s*$} $core]} {
        error "the candidate places no detref"
    }
    if {![regexp -line {^\.subckt (detref_\w+) VDD VSS PB NB\s*$} $reference -> name]} {
        error "the reference has no .subckt detref_NAME VDD VSS PB NB"
    }
    set renamed [regsub -all -line "^(\\.subckt|\\.ends) $name\\M" $reference {\1 detref}]
    return "$core\n$renamed\n"
}

# The candidate CORE with the reference REFERENCE, both files, written to
# PATH as one netlist. Returns PATH.
proc third::write_netlist {core reference path} {
    set text [third::assemble [third::read_text $core] [third::read_text $reference]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# FIGURES
# spec/values.csv of a signoff sim run has a line row,where,value,unit,netlist
# for each run; where reads "tt temp=-10.0", or "tt level=1.4 ramp=10u
# temp=27.0" when a run sets parameters. Returns "corner temperature" (with
# the other settings after it, in signoff's order) -> row -> value. A line
# that does not parse is an error.

proc third::values {text} {
    set result [dict create]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "not a values table: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unreadable line: $line"
        }
        lassign $fields row where value
        set words [split $where " "]
        set corner [lindex $words 0]
        set temperature ""
        set settings {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^temp=(-?[0-9.]+)$} $word -> temperature]} {
                continue
            }
            if {![regexp {^\w+=\S+$} $word]} {
                error "unreadable place: $where"
            }
            lappend settings $word
        }
        if {![regexp {^\w+$} $corner] || $temperature eq ""} {
            error "unreadable place: $where"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unreadable value in: $line"
        }
        set key "$corner [expr {round($temperature)}]"
        if {[llength $settings] > 0} {
            append key " [join $settings " "]"
        }
        dict set result $key $row $value
    }
    return $result
}

# signoff sim prints a line for each run, "det_step tt temp=-10.0: t_on=0.005,
# response=0.23", or the reason the run gave nothing. values.csv leaves out a
# row in which any run failed, so the tables read these lines instead. Returns
# the same dict as third::values; a failed run adds nothing.

proc third::printed {log bench} {
    set result [dict create]
    set runs 0
    foreach line [split $log \n] {
        if {![regexp "^$bench (\\S.*?): (.*)\$" $line -> where rest]} {
            continue
        }
        incr runs
        set key [lindex [dict keys [third::values "row,where,value,unit,netlist\nx,$where,0,,schematic"]] 0]
        foreach pair [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                    && [string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
                dict set result $key $name $value
            }
        }
    }
    if {$runs == 0} {
        error "no run of $bench in the log"
    }
    return $result
}

# One grid of ROW over the 15 points, with FORMAT applied and "no value" where
# a run gave none. SETTINGS picks the runs of one parameter setting.
proc third::table {values row format {settings ""}} {
    variable corners
    variable temperatures
    set cells [dict create]
    foreach corner $corners {
        foreach temperature $temperatures {
            set key "$corner $temperature"
            if {$settings ne ""} {
                append key " $settings"
            }
            if {[dict exists $values $key $row]} {
                dict set cells "$corner $temperature" [format $format [dict get $values $key $row]]
            } else {
                dict set cells "$corner $temperature" "no value"
            }
        }
    }
    return [study::grid $cells $corners $temperatures]
}

# BRANCH BUDGET
# MOS devices with a drain or source on VDD, in the detector and in the
# reference it places, as {group path}. Each device's group is its name less
# any trailing digits, with ref. before the reference's own. PATH is the
# device's name inside the bench, where the detector is XDUT.

proc third::supply_devices {text} {
    set devices {}
    set subckt ""
    set reference ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> subckt]} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set subckt ""
            continue
        }
        if {$subckt eq "leveldet" && [regexp {^X(\S+) .* detref\s*$} $line -> name]} {
            set reference [string tolower $name]
            continue
        }
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet_\w+)} $line -> name drain gate source body model]} {
            continue
        }
        if {$drain ne "VDD" && $source ne "VDD"} {
            continue
        }
        set name [string tolower $name]
        regsub {[0-9]+$} $name {} group
        switch -- $subckt {
            leveldet {
                lappend devices [list $group "m.xdut.x$name.msky130_fd_pr__$model"]
            }
            detref {
                if {$reference eq ""} {
                    error "the reference's devices come before the detector places it"
                }
                lappend devices [list ref.$group "m.xdut.x$reference.x$name.msky130_fd_pr__$model"]
            }
        }
    }
    if {[llength $devices] == 0} {
        error "no device on VDD"
    }
    return $devices
}

# Sums the device figures of one run by group, in nA, after checking that
# every device gave both readings.
proc third::budget {figures devices} {
    set groups [dict create]
    set index 0
    foreach device $devices {
        lassign $device group
        foreach level {12 18} {
            set name d${index}_$level
            if {![dict exists $figures $name]} {
                error "missing figure $name"
            }
            set sum 0.0
            if {[dict exists $groups $group $level]} {
                set sum [dict get $groups $group $level]
            }
            dict set groups $group $level [expr {$sum + abs([dict get $figures $name])*1e9}]
        }
        incr index
    }
    return $groups
}

proc third::budget_run {netlist points jobs folder} {
    global env here
    set template [third::read_text [file join $here det_branches.spice]]
    set devices [third::supply_devices [third::read_text $netlist]]
    set saves {}
    set measures {}
    set echoes {}
    set index 0
    foreach device $devices {
        lassign $device - path
        lappend saves ".save @$path\[id\]"
        lappend measures "meas tran d${index}_12 avg @$path\[id\] from=45m to=55m"
        lappend measures "meas tran d${index}_18 avg @$path\[id\] from=155m to=165m"
        lappend echoes "echo \"d${index}_12 = \$&d${index}_12\" >> figures.txt"
        lappend echoes "echo \"d${index}_18 = \$&d${index}_18\" >> figures.txt"
        incr index
    }
    set jobList {}
    foreach point $points {
        lassign [split $point /] corner temperature
        set run [file join $folder budget ${corner}_$temperature]
        file delete -force $run
        file mkdir $run
        file copy $netlist [file join $run leveldet.spice]
        set map [dict create PDK_ROOT $env(PDK_ROOT) CORNER $corner TEMP $temperature \
            SAVES [join $saves \n] MEASURES [join $measures \n] ECHOES [join $echoes \n]]
        set channel [open [file join $run deck.spice] w]
        puts -nonewline $channel [study::substitute $template $map]
        close $channel
        set channel [open [file join $run .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $channel
        lappend jobList [dict create name $point folder $run]
    }
    set result [dict create]
    foreach job [study::run_jobs $jobList $jobs] {
        set figures [study::figures [third::read_text [file join [dict get $job folder] figures.txt]]]
        dict set result [dict get $job name] [dict create \
            supply [list [expr {-[dict get $figures supply_12]*1e9}] [expr {-[dict get $figures supply_18]*1e9}]] \
            out [list [dict get $figures out_12] [dict get $figures out_18]] \
            groups [third::budget $figures $devices]]
    }
    return $result
}

# COMMAND LINE

proc third::main {arguments} {
    variable benches
    global root here

    set usage "usage: tclsh benches/study/third.tcl ATTEMPT ?-reference a? ?-benches det_sweep,det_iq,det_step? ?-budget tt/27,ff/85? ?-jobs N? ?-tag NAME?"
    set known [dict create]
    foreach path [glob -nocomplain -directory $here leveldet3_*.spice] {
        dict set known [string range [file rootname [file tail $path]] 10 end] $path
    }
    lassign [study::command_line $arguments $known attempt \
        [dict create -reference a -benches [dict keys $benches] -budget {} -jobs 3 -tag {}] {-benches -budget} $usage] attempt options
    set jobs [dict get $options -jobs]
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        puts stderr "bad -jobs $jobs"
        exit 2
    }
    foreach bench [dict get $options -benches] {
        if {![dict exists $benches $bench]} {
            puts stderr "unknown bench $bench, known: [dict keys $benches]"
            exit 2
        }
    }

    foreach point [dict get $options -budget] {
        if {![regexp {^(tt|ss|ff|sf|fs)/-?[0-9]+$} $point]} {
            puts stderr "bad point $point"
            exit 2
        }
    }

    set folder [file join $root build study third [dict get $options -tag]]
    file mkdir $folder
    set netlist [third::write_netlist [dict get $known $attempt] \
        [file join $here detref_[dict get $options -reference].spice] [file join $folder leveldet.spice]]

    if {[llength [dict get $options -budget]] > 0} {
        set result [third::budget_run $netlist [dict get $options -budget] $jobs $folder]
        puts "# branch budget of attempt $attempt in nA, VDD 1.2 V from below / 1.8 V with OUT high"
        dict for {point entry} $result {
            lassign [dict get $entry supply] low high
            lassign [dict get $entry out] outLow outHigh
            puts "\n## $point: supply [format %.3f $low] / [format %.3f $high] nA, OUT [format %.2f $outLow] / [format %.2f $outHigh] V\n"
            puts "| Group | 1.2 V | 1.8 V |"
            puts "|---|---|---|"
            dict for {group levels} [dict get $entry groups] {
                puts "| $group | [format %.3f [dict get $levels 12]] | [format %.3f [dict get $levels 18]] |"
            }
        }
        return
    }

    set config [file join $here third.toml]
    set relative [string range $netlist [string length $root/] end]
    puts "# attempt $attempt, reference [dict get $options -reference], netlist $relative"
    foreach bench [dict get $options -benches] {
        set out [file join $folder $bench]
        set command [list signoff sim $config $bench --schematic --samples 0 --at temp=-10,27,85 \
            -D netlist=$relative --out $out -j $jobs]
        set start [clock milliseconds]
        if {[catch {exec {*}$command 2>@1} log]} {
            puts "signoff sim $bench did not finish: [lindex [split $log \n] end]"
        }
        set seconds [expr {([clock milliseconds] - $start)/1000.0}]
        set values [third::printed $log $bench]
        puts "\n## $bench, [format %.0f $seconds] s\n"
        foreach row [dict get $benches $bench] {
            puts "### $row\n"
            puts [third::table $values $row %.4g]\n
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    third::main $argv
}
