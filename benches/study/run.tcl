#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here study.tcl]

# ATTEMPTS
# Sizes in microns. S2_CELL is dcts_n (pass device and start-up device) or
# dcts_n_pass (pass device only).

set attempts {
    attempt1 {
        W_PASS_P 4 L_PASS_P 1.0
        W_PASS_N 4 L_PASS_N 1.0
        W_INV_P 1 L_INV_P 2
        W_INV_N 1 L_INV_N 2
        W_START 1 L_START 1
        S2_CELL dcts_n_pass
    }
    attempt2 {
        W_PASS_P 8 L_PASS_P 1.0
        W_PASS_N 4 L_PASS_N 1.0
        W_INV_P 1 L_INV_P 2
        W_INV_N 1 L_INV_N 2
        W_START 1 L_START 1
        S2_CELL dcts_n
    }
    attempt3 {
        W_PASS_P 4 L_PASS_P 1.0
        W_PASS_N 4 L_PASS_N 1.0
        W_INV_P 1 L_INV_P 2
        W_INV_N 4 L_INV_N 1
        W_START 1 L_START 1
        S2_CELL dcts_n
    }
}

# BENCHES

set corners {tt ss ff sf fs}
set temperatures {-10 27 85}

set benches {
    load {
        deck pump_load.spice
        figures {vout vout_slope}
        vin 0.45
        cycles 800
        iload 100n
    }
    start {
        deck pump_start.spice
        figures {crossed vout_end}
        vin 0.40
        cycles 500
        points {{ss -10}}
    }
    leak {
        deck pass_leak.spice
        figures {ioff_pass_p ioff_pass_n ioff_start ioff_inv_p ioff_inv_n}
        vin 0.45
        cycles 0
        points {{fs 85} {ff 85}}
    }
    reverse {
        deck pump_reverse.spice
        figures {q_forward q_reverse}
        vin 0.45
        cycles 800
        iload 100n
        points {{tt 27} {sf -10} {fs 85} {ff 85}}
    }
}

set loadLimit 1.95
set startCycles 500
set parallel 3
set maximumStep 0.5u

# COMMAND LINE

lassign [study::command_line $argv $attempts attempt [dict create -bench {load start leak} -points {} -set {} -cycles {} -iload {} -tmax $maximumStep -tag {}] {-bench -points -set} \
    "usage: tclsh benches/study/run.tcl ATTEMPT ?-bench load,start,leak,reverse? ?-points tt/27,ss/-10? ?-set W_PASS_P=8,L_PASS_P=2? ?-cycles N? ?-iload CURRENT? ?-tmax STEP? ?-tag NAME?"] attempt options
foreach bench [dict get $options -bench] {
    if {![dict exists $benches $bench]} {
        puts stderr "unknown bench $bench"
        exit 2
    }
}

# Sizes given with -set override the attempt, for exploratory runs.
set sizes [dict get $attempts $attempt]
foreach setting [dict get $options -set] {
    if {![regexp {^([A-Z0-9_]+)=(\S+)$} $setting -> key value] || ![dict exists $sizes $key]} {
        puts stderr "bad -set entry $setting"
        exit 2
    }
    dict set sizes $key $value
}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
set env(OMP_NUM_THREADS) 1

# JOBS

set runFolder [file join $root build study [dict get $options -tag]]
file mkdir $runFolder
set jobs {}
foreach bench [dict get $options -bench] {
    set setting [dict get $benches $bench]
    if {[dict exists $setting points]} {
        set points [dict get $setting points]
    } else {
        set points {}
        foreach corner $corners {
            foreach temperature $temperatures {
                lappend points [list $corner $temperature]
            }
        }
    }
    if {[llength [dict get $options -points]] > 0} {
        set chosen {}
        foreach point [dict get $options -points] {
            lappend chosen [split $point /]
        }
        set points $chosen
    }
    set cycles [dict get $setting cycles]
    if {[dict get $options -cycles] ne "" && $bench ne "leak"} {
        set cycles [dict get $options -cycles]
    }

    foreach point $points {
        lassign $point corner temperature
        set name "${bench}_${corner}_$temperature"
        set folder [file join $runFolder $name]
        file delete -force $folder
        file mkdir $folder

        set map [dict merge $sizes [dict create \
            PDK_ROOT $env(PDK_ROOT) CORNER $corner TEMP $temperature \
            VIN [dict get $setting vin] CYCLES $cycles TMAX [dict get $options -tmax]]]
        if {[dict exists $setting iload]} {
            dict set map ILOAD [dict get $setting iload]
            if {[dict get $options -iload] ne ""} {
                dict set map ILOAD [dict get $options -iload]
            }
        }
        foreach file [list [dict get $setting deck] dickson6.spice] {
            set channel [open [file join $here $file]]
            set text [read $channel]
            close $channel
            set target [expr {$file eq "dickson6.spice" ? $file : "deck.spice"}]
            set channel [open [file join $folder $target] w]
            puts -nonewline $channel [study::substitute $text $map]
            close $channel
        }

        # The kit's models expect ngspice in HSPICE compatibility mode, which
        # must be set before the deck is read.
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $channel

        lappend jobs [dict create name $name bench $bench corner $corner \
            temperature $temperature folder $folder]
    }
}

# RUNS

set finished [study::run_jobs $jobs $parallel]

# FIGURES
# A crashed run, a garbled line or a missing figure makes the point fail.

set results [dict create]
foreach job [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} $finished] {
    set name [dict get $job name]
    set setting [dict get $benches [dict get $job bench]]
    set figuresFile [file join [dict get $job folder] figures.txt]
    if {[dict get $job status] ne "ok"} {
        dict set job error [dict get $job status]
    } elseif {![file exists $figuresFile]} {
        dict set job error "no figures written, see [file join [dict get $job folder] ngspice.out]"
    } else {
        set channel [open $figuresFile]
        set text [read $channel]
        close $channel
        if {[catch {study::require [study::figures $text] [dict get $setting figures]} figures]} {
            dict set job error $figures
        } else {
            dict set job figures $figures
        }
    }
    dict set results $name $job
}

proc figure {job name format} {
    if {[dict exists $job error]} {
        return failed
    }
    if {![dict exists $job figures $name]} {
        return "-"
    }
    return [format $format [dict get $job figures $name]]
}

# REPORT

set lines [list "# dickson6 switch study, [dict get $options -tag]" ""]
lappend lines "Attempt $attempt, maximum step [dict get $options -tmax]." ""
lappend lines "| Size | Value |" "|---|---|"
dict for {key value} $sizes {
    lappend lines "| $key | $value |"
}
lappend lines ""
set verdicts {}

set loadPoints [dict create]
set loadCells [dict create]
set slopeCells [dict create]
dict for {name job} $results {
    if {[dict get $job bench] ne "load"} {
        continue
    }
    set key "[dict get $job corner] [dict get $job temperature]"
    set value [figure $job vout %.3f]
    dict set loadPoints "[dict get $job corner] [dict get $job temperature] °C" \
        [expr {[dict exists $job error] ? "failed" : [dict get $job figures vout]}]
    dict set loadCells $key $value
    dict set slopeCells $key [figure $job vout_slope %.1e]
}
if {[dict size $loadPoints] > 0} {
    set verdict [study::judge $loadPoints $loadLimit]
    set sink [dict get $benches load iload]
    if {[dict get $options -iload] ne ""} {
        set sink [dict get $options -iload]
    }
    lappend lines "## Loaded output" "" "vout (V), VIN 0.45 V, ${sink}A sink, 20 pF" ""
    lappend lines [study::grid $loadCells $corners $temperatures] ""
    lappend lines "vout_slope (V per cycle) over the last 10 cycles" ""
    lappend lines [study::grid $slopeCells $corners $temperatures] ""
    lappend lines "Worst point [dict get $verdict worst] at [dict get $verdict value],\
        [expr {[dict get $verdict pass] ? "pass" : "fail"}] against $loadLimit V." ""
    lappend verdicts [dict get $verdict pass]
}

dict for {name job} $results {
    if {[dict get $job bench] ne "start"} {
        continue
    }
    set passed [expr {![dict exists $job error] && [dict get $job figures crossed] == 1
        && [dict get $job figures cycles_cross] <= $startCycles}]
    lappend lines "## Start-up" ""
    lappend lines "| Point | crossed | cycles_cross | t_cross (ms) | vout_end (V) |" "|---|---|---|---|---|"
    lappend lines "| [dict get $job corner] [dict get $job temperature] °C |\
        [figure $job crossed %.0f] | [figure $job cycles_cross %.1f] |\
        [figure $job t_cross %.3f] | [figure $job vout_end %.3f] |" ""
    lappend lines "[expr {$passed ? "pass" : "fail"}] against 1.2 V within $startCycles cycles." ""
    lappend verdicts $passed
}

set leakNames {ioff_pass_p ioff_pass_n ioff_start ioff_inv_p ioff_inv_n}
set leakRows {}
dict for {name job} $results {
    if {[dict get $job bench] ne "leak"} {
        continue
    }
    set row "| [dict get $job corner] [dict get $job temperature] °C |"
    foreach leakName $leakNames {
        append row " [figure $job $leakName %.3g] |"
    }
    lappend leakRows $row
}
if {[llength $leakRows] > 0} {
    lappend lines "## Off-state leakage (nA), Vgs = 0, |Vds| = 0.9 V" ""
    lappend lines "| Point | [join $leakNames { | }] |" "|---|---|---|---|---|---|"
    lappend lines {*}$leakRows ""
}

set reverseRows {}
dict for {name job} $results {
    if {[dict get $job bench] ne "reverse"} {
        continue
    }
    lappend reverseRows "| [dict get $job corner] [dict get $job temperature] °C |\
        [figure $job q_forward %.3f] | [figure $job q_reverse %.3f] |"
}
if {[llength $reverseRows] > 0} {
    lappend lines "## Charge through S4 (pC per cycle)" ""
    lappend lines "| Point | q_forward | q_reverse |" "|---|---|---|"
    lappend lines {*}$reverseRows ""
}

lappend lines "## Runs" "" "| Run | Seconds | Result |" "|---|---|---|"
set slowest 0
set broken 0
foreach job [dict values $results] {
    set slowest [expr {max($slowest, [dict get $job seconds])}]
    if {[dict exists $job error]} {
        incr broken
        set result "failed: [dict get $job error]"
    } else {
        set result ok
    }
    lappend lines "| [dict get $job name] | [format %.1f [dict get $job seconds]] | $result |"
}
lappend lines "" "Slowest run [format %.1f $slowest] s."

set report [join $lines \n]
set channel [open [file join $runFolder results.md] w]
puts $channel $report
close $channel
puts $report

if {$broken > 0} {
    exit 2
}
exit [expr {0 in $verdicts ? 1 : 0}]
