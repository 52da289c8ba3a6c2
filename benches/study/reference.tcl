#!/usr/bin/env tclsh

namespace eval reference {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ss ff sf fs}
    variable temperatures {-10 27 85}
}
source [file join $reference::here study.tcl]

# A number that ngspice can print but that is no measurement (nan, inf)
# counts as garbled.
proc reference::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# POINTS

proc reference::points {words} {
    variable corners
    variable temperatures
    if {[llength $words] == 0} {
        set points {}
        foreach corner $corners {
            foreach temperature $temperatures {
                lappend points [list $corner $temperature]
            }
        }
        return $points
    }
    set points {}
    foreach word $words {
        set parts [split $word /]
        if {[llength $parts] != 2 || [lindex $parts 0] ni $corners
                || ![string is integer -strict [lindex $parts 1]]} {
            error "bad point $word"
        }
        lappend points $parts
    }
    return $points
}

# SUPPLY
# Returns the PWL text, the end of the last rising edge (the mark), the time
# at which the dip case checks that the reference has stopped, and the stop.

proc reference::supply {case after} {
    foreach key {level edge} {
        if {![dict exists $case $key]} {
            error "supply case has no $key"
        }
    }
    set level [dict get $case level]
    set edge [dict get $case edge]
    if {![reference::number $level] || $level <= 0 || ![reference::number $edge] || $edge <= 0} {
        error "bad supply case $case"
    }
    if {[dict exists $case before]} {
        set before [dict get $case before]
        set low [dict get $case low]
        set fall [expr {$edge + $before}]
        set bottom [expr {$fall + $edge}]
        set rise [expr {$bottom + $low}]
        set mark [expr {$rise + $edge}]
        set points [list 0 0 $edge $level $fall $level $bottom 0 $rise 0 $mark $level]
        set check $rise
    } else {
        set mark $edge
        set points [list 0 0 $edge $level]
        set check $edge
    }
    set text {}
    foreach {time volts} $points {
        lappend text [format "%.6g %.4g" $time $volts]
    }
    return [dict create pwl [join $text " "] mark $mark check $check stop [expr {$mark + $after}]]
}

# JUDGEMENT

# Time from the mark until the unit current last left the band around its
# final value, 0 when it was inside the band from the mark on. A current that
# is still outside the band in the last hundredth of the run never settled.
proc reference::settle {tOut mark stop} {
    foreach value [list $tOut $mark $stop] {
        if {![reference::number $value]} {
            error "bad time $value"
        }
    }
    if {$tOut > $stop - 0.01*($stop - $mark)} {
        error "never settles"
    }
    return [expr {max(0.0, $tOut - $mark)}]
}

# A run starts when the unit current at the mark is at least FRACTION of its
# DC value and the current at the stop lies within REACHED of it.
proc reference::started {mark stop dc fraction reached} {
    foreach value [list $mark $stop $dc] {
        if {![reference::number $value]} {
            error "bad current $value"
        }
    }
    if {$dc <= 0} {
        error "no DC current to compare with"
    }
    set ratio [expr {$mark/$dc}]
    set final [expr {$stop/$dc}]
    # The margin only absorbs rounding, so that a value at a limit passes.
    set pass [expr {$ratio >= $fraction - 1e-12 && abs($final - 1) <= $reached + 1e-12}]
    return [dict create ratio $ratio final $final pass $pass]
}

# VALUES maps a temperature to the unit current. Returns the larger over the
# smaller.
proc reference::spread {values} {
    if {[dict size $values] < 2} {
        error "fewer than two temperatures"
    }
    set low {}
    set high {}
    dict for {temperature value} $values {
        if {![reference::number $value] || $value <= 0} {
            error "bad current $value at $temperature"
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    return [expr {$high/$low}]
}

# Largest value of POINTS (point -> value) against an upper LIMIT. A value that
# is not a number stands for a failed run and fails.
proc reference::upper {points limit} {
    if {[dict size $points] == 0} {
        error "no points to judge"
    }
    set worst ""
    set worstValue ""
    dict for {point value} $points {
        if {![reference::number $value]} {
            return [dict create worst $point value $value pass 0]
        }
        if {$worst eq "" || $value > $worstValue} {
            set worst $point
            set worstValue $value
        }
    }
    return [dict create worst $worst value $worstValue pass [expr {$worstValue <= $limit}]]
}

proc reference::statistics {values} {
    if {[llength $values] < 2} {
        error "fewer than two samples"
    }
    foreach value $values {
        if {![reference::number $value]} {
            error "bad sample $value"
        }
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum/[llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    set sigma [expr {sqrt($squares/([llength $values] - 1))}]
    set sorted [lsort -real $values]
    return [dict create mean $mean sigma $sigma least [lindex $sorted 0] greatest [lindex $sorted end]]
}

# Gate area in square microns of the devices of a netlist, W times L summed.
proc reference::area {text} {
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {\sW=(\S+)\s+L=(\S+)} $line -> width length]
                || ![reference::number $width] || ![reference::number $length]} {
            error "no W and L in: $line"
        }
        set total [expr {$total + $width*$length}]
        incr count
    }
    if {$count == 0} {
        error "no devices"
    }
    return [dict create devices $count area $total]
}

# Figures of a finished job, or an error that names why there are none.
proc reference::read_figures {job names} {
    if {[dict get $job status] ne "ok"} {
        error [dict get $job status]
    }
    set path [file join [dict get $job folder] figures.txt]
    if {![file exists $path]} {
        error "no figures written, see [file join [dict get $job folder] ngspice.out]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [study::require [study::figures $text] $names]
}

# The rest runs only from the command line, so that the tests can source the
# procedures above.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {

# CANDIDATES
# The unit devices are the sizes that PB and NB copy one unit into. The
# start-up list names the devices that conduct into the reference while it
# starts and only leak once it runs.

set candidates {
    detref_a {
        pb_unit {sky130_fd_pr__pfet_01v8_lvt W=1 L=20}
        nb_unit {sky130_fd_pr__nfet_01v8 W=1 L=4}
        nodeset {v(PB)=1.5 v(NB)=0.35}
        startup {sb}
    }
    detref_b {
        pb_unit {sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10}
        nb_unit {sky130_fd_pr__nfet_01v8 W=1 L=8}
        nodeset {v(PB)=1.5 v(NB)=0.35}
        startup {sb sc}
    }
}

set limits {
    spread 5.0
    vdd_run 0.80
    supply_typical 2.0
    supply_hot 4.0
    start_fraction 0.5
    start_reached 0.05
}

set dcFigures {i_unit_12 i_unit_18 i_unit_14 i_unit_08 i_sink_12 i_supply_12 i_supply_18
    i_startup_12 i_startup_18 vdd_run}
set startFigures {i_mark i_check i_stop t_out}

# Supply cases of the start bench: final level (V), edge (s), and for the dip
# the time at full supply before it and the time at 0 V.
set cases {
    fast_1v4 {level 1.4 edge 10e-6}
    slow_1v4 {level 1.4 edge 10e-3}
    fast_0v8 {level 0.8 edge 10e-6}
    slow_0v8 {level 0.8 edge 10e-3}
    dip_1v4 {level 1.4 edge 10e-6 before 5e-3 low 1e-3}
}
set mismatchCases {fast_1v4 slow_1v4}

# Time steps a run, and the time the reference is given after the last edge.
set startSteps 4000
set startAfter 10e-3


set here $reference::here
set root [file dirname [file dirname $here]]

# COMMAND LINE

lassign [study::command_line $argv $candidates candidate \
    [dict create -bench {dc start} -points {} -samples 40 -parallel 3 -tag {}] {-bench -points} \
    "usage: tclsh benches/study/reference.tcl CANDIDATE ?-bench dc,start,mc? ?-points tt/27,sf/-10? ?-samples N? ?-parallel N? ?-tag NAME?"] \
    candidate options
foreach bench [dict get $options -bench] {
    if {$bench ni {dc start mc}} {
        puts stderr "unknown bench $bench"
        exit 2
    }
}
if {[catch {reference::points [dict get $options -points]} points]} {
    puts stderr $points
    exit 2
}
set samples [dict get $options -samples]
if {![string is integer -strict $samples] || $samples < 2} {
    puts stderr "bad -samples $samples"
    exit 2
}
set parallel [dict get $options -parallel]
if {![string is integer -strict $parallel] || $parallel < 1 || $parallel > 3} {
    puts stderr "bad -parallel $parallel, at most 3 runs at a time"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
set tag [dict get $options -tag]
if {$tag eq $candidate} {
    set tag "${candidate}_[join [dict get $options -bench] _]"
}
set benches [dict get $options -bench]
set setting [dict get $candidates $candidate]

# JOBS

proc template {name} {
    global here
    set channel [open [file join $here $name]]
    set text [read $channel]
    close $channel
    return $text
}

set runFolder [file join $root build study reference $tag]
set jobs {}

# Writes one run folder and returns its job.
proc job {name deck map seed extra} {
    global runFolder here candidate
    set folder [file join $runFolder $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel [study::substitute [template $deck] [dict merge $map [dict create SEED [expr {max($seed, 1)}]]]]
    close $channel
    file copy [file join $here $candidate.spice] $folder

    # The kit's models expect ngspice in HSPICE compatibility mode, set before
    # the deck is read.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    return [dict merge [dict create name $name folder $folder seed $seed] $extra]
}

set save {}
set sum {}
foreach device [dict get $setting startup] {
    set vector "@m.xref.x$device.msky130_fd_pr__nfet_01v8\[id\]"
    lappend save $vector
    lappend sum "abs($vector)"
}
set common [dict create PDK_ROOT $env(PDK_ROOT) CANDIDATE $candidate \
    PB_UNIT [dict get $setting pb_unit] NB_UNIT [dict get $setting nb_unit]]
set dcMap [dict merge $common [dict create NODESET [dict get $setting nodeset] \
    STARTUP_SAVE [join $save " "] STARTUP_SUM [join $sum +]]]

proc start_map {corner temperature caseName} {
    global common cases startAfter startSteps
    set supply [reference::supply [dict get $cases $caseName] $startAfter]
    set stop [dict get $supply stop]
    return [dict merge $common [dict create CORNER $corner TEMP $temperature \
        SUPPLY [dict get $supply pwl] T_MARK [format %.6g [dict get $supply mark]] \
        T_CHECK [format %.6g [dict get $supply check]] TSTOP [format %.6g $stop] \
        TSTEP [format %.6g [expr {$stop/$startSteps}]]]]
}

if {"dc" in $benches || "start" in $benches} {
    foreach point $points {
        lassign $point corner temperature
        set map [dict merge $dcMap [dict create CORNER $corner TEMP $temperature]]
        lappend jobs [job "dc_${corner}_$temperature" det_ref.spice $map 0 \
            [dict create bench dc corner $corner temperature $temperature]]
    }
}
if {"start" in $benches} {
    foreach point $points {
        lassign $point corner temperature
        foreach caseName [dict keys $cases] {
            lappend jobs [job "start_${caseName}_${corner}_$temperature" det_ref_start.spice \
                [start_map $corner $temperature $caseName] 0 \
                [dict create bench start case $caseName corner $corner temperature $temperature]]
        }
    }
}
if {"mc" in $benches} {
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set map [dict merge $dcMap [dict create CORNER tt_mm TEMP 27]]
        lappend jobs [job "mc_dc_$seed" det_ref.spice $map $seed \
            [dict create bench mc_dc corner tt_mm temperature 27]]
        foreach caseName $mismatchCases {
            lappend jobs [job "mc_${caseName}_$seed" det_ref_start.spice \
                [start_map tt_mm 27 $caseName] $seed \
                [dict create bench mc_start case $caseName corner tt_mm temperature 27]]
        }
    }
}

set finished [study::run_jobs $jobs $parallel]

# FIGURES
# A crashed run, a garbled line or a missing figure leaves an error in place
# of the figures, and every table shows it as failed.

set dc [dict create]
set start [dict create]
set mcDc [dict create]
set mcStart [dict create]
set slowest 0
foreach job $finished {
    set slowest [expr {max($slowest, [dict get $job seconds])}]
    set names [expr {[string match *start [dict get $job bench]] ? $startFigures : $dcFigures}]
    if {[catch {reference::read_figures $job $names} figures]} {
        set figures [dict create error $figures]
        puts stderr "[dict get $job name]: [dict get $figures error]"
    }
    set key "[dict get $job corner] [dict get $job temperature]"
    switch [dict get $job bench] {
        dc { dict set dc $key $figures }
        start { dict set start [dict get $job case] $key $figures }
        mc_dc { dict set mcDc [dict get $job seed] $figures }
        mc_start { dict set mcStart [dict get $job case] [dict get $job seed] $figures }
    }
}

proc cell {figures name format {scale 1.0}} {
    if {[dict exists $figures error]} {
        return failed
    }
    return [format $format [expr {[dict get $figures $name]*$scale}]]
}

proc value {figures name} {
    if {[dict exists $figures error]} {
        return failed
    }
    return [dict get $figures $name]
}

set corners $reference::corners
set temperatures {}
foreach point $points {
    if {[lindex $point 1] ni $temperatures} {
        lappend temperatures [lindex $point 1]
    }
}
set temperatures [lsort -integer $temperatures]
set usedCorners {}
foreach corner $corners {
    foreach point $points {
        if {[lindex $point 0] eq $corner && $corner ni $usedCorners} {
            lappend usedCorners $corner
        }
    }
}

set area [reference::area [template $candidate.spice]]
puts "# $candidate, [dict get $area devices] devices of [format %.1f [dict get $area area]] um2 gate area,\
    [llength $finished] runs, slowest [format %.1f $slowest] s, folder $runFolder"

# DC TABLES

if {[dict size $dc] > 0} {
    set tables {
        {i_unit_12 "unit current at 1.2 V (nA)" %.3f 1.0}
        {i_unit_18 "unit current at 1.8 V (nA)" %.3f 1.0}
        {line "1.8 V over 1.2 V" %.3f 1.0}
        {vdd_run "vdd_run (V)" %.3f 1.0}
        {i_sink_12 "NB unit at 1.2 V (nA)" %.3f 1.0}
        {i_supply_12 "supply current at 1.2 V (nA)" %.3f 1.0}
        {i_supply_18 "supply current at 1.8 V (nA)" %.3f 1.0}
        {startup "start-up devices, larger of 1.2 and 1.8 V (pA)" %.3g 1000.0}
    }
    foreach table $tables {
        lassign $table name title format scale
        set values [dict create]
        dict for {key figures} $dc {
            if {$name eq "line" && ![dict exists $figures error]} {
                dict set values $key [format $format [expr {[dict get $figures i_unit_18]/[dict get $figures i_unit_12]}]]
            } elseif {$name eq "startup" && ![dict exists $figures error]} {
                dict set values $key [format $format [expr {$scale*max([dict get $figures i_startup_12], [dict get $figures i_startup_18])}]]
            } else {
                dict set values $key [cell $figures $name $format $scale]
            }
        }
        puts "\n## $title\n"
        puts [study::grid $values $usedCorners $temperatures]
    }

    # CHECKS

    set checks {}
    set spreads [dict create]
    set runs [dict create]
    set typical [dict create]
    set hot [dict create]
    dict for {key figures} $dc {
        lassign $key corner temperature
        dict set runs $key [value $figures vdd_run]
        if {$corner eq "tt" && $temperature == 27} {
            dict set typical "$key 1.2 V" [value $figures i_supply_12]
            dict set typical "$key 1.8 V" [value $figures i_supply_18]
        }
        if {$temperature == 85} {
            dict set hot "$key 1.2 V" [value $figures i_supply_12]
            dict set hot "$key 1.8 V" [value $figures i_supply_18]
        }
    }
    set spreadCells [dict create]
    foreach corner $usedCorners {
        set values [dict create]
        foreach temperature $temperatures {
            if {[dict exists $dc "$corner $temperature"]} {
                dict set values $temperature [value [dict get $dc "$corner $temperature"] i_unit_12]
            }
        }
        if {[dict size $values] < 2} {
            continue
        }
        if {[catch {reference::spread $values} ratio]} {
            set ratio failed
        }
        dict set spreads $corner $ratio
    }
    puts "\n## checks\n"
    puts "| Check | Limit | Worst | At | Result |"
    puts "|---|---|---|---|---|"
    set rows [list \
        [list "unit current change over temperature, larger over smaller" [dict get $limits spread] $spreads] \
        [list "vdd_run (V)" [dict get $limits vdd_run] $runs] \
        [list "supply current at tt 27 °C (nA)" [dict get $limits supply_typical] $typical] \
        [list "supply current at 85 °C (nA)" [dict get $limits supply_hot] $hot]]
    foreach row $rows {
        lassign $row title limit values
        if {[dict size $values] == 0} {
            puts "| $title | $limit | not run | | |"
            continue
        }
        set verdict [reference::upper $values $limit]
        set worst [dict get $verdict value]
        if {[string is double -strict $worst]} {
            set worst [format %.3f $worst]
        }
        puts "| $title | at most $limit | $worst | [dict get $verdict worst] | [expr {[dict get $verdict pass] ? "met" : "missed"}] |"
    }
}

# START TABLES
# Each cell gives the unit current at the end of the last rising edge over its
# DC value at the final level, then the settling time after that edge.

proc start_cell {figures dcFigures caseName} {
    global cases limits startAfter
    if {[dict exists $figures error] || [dict exists $dcFigures error]} {
        return failed
    }
    set level [dict get $cases $caseName level]
    set dcName [expr {$level == 1.4 ? "i_unit_14" : "i_unit_08"}]
    set supply [reference::supply [dict get $cases $caseName] $startAfter]
    set verdict [reference::started [dict get $figures i_mark] [dict get $figures i_stop] \
        [dict get $dcFigures $dcName] [dict get $limits start_fraction] [dict get $limits start_reached]]
    if {[catch {reference::settle [dict get $figures t_out] [dict get $supply mark] [dict get $supply stop]} settle]} {
        return "not settled"
    }
    set text [format "%.3g, %.2f ms" [dict get $verdict ratio] [expr {$settle*1e3}]]
    if {![dict get $verdict pass]} {
        append text " (no start)"
    }
    return $text
}

proc start_count {values} {
    set good 0
    dict for {key text} $values {
        if {![string match "*(no start)" $text] && $text ni {failed "not settled"}} {
            incr good
        }
    }
    return $good
}

foreach caseName [dict keys $cases] {
    if {![dict exists $start $caseName]} {
        continue
    }
    set byPoint [dict get $start $caseName]
    set values [dict create]
    set checks [dict create]
    dict for {key figures} $byPoint {
        set dcFigures [expr {[dict exists $dc $key] ? [dict get $dc $key] : {error "no DC run"}}]
        dict set values $key [start_cell $figures $dcFigures $caseName]
        if {$caseName eq "dip_1v4" && ![dict exists $figures error]} {
            dict set checks $key [format %.3g [dict get $figures i_check]]
        }
    }
    set case [dict get $cases $caseName]
    set edge [dict get $case edge]
    set edgeText [expr {$edge < 1e-3 ? "[format %g [expr {$edge*1e6}]] us" : "[format %g [expr {$edge*1e3}]] ms"}]
    if {[dict exists $case low]} {
        append edgeText ", again after [format %g [expr {[dict get $case low]*1e3}]] ms at 0 V"
    }
    puts "\n## start, $caseName: [dict get $case level] V in $edgeText\n"
    puts [study::grid $values $usedCorners $temperatures]
    puts "\n[start_count $values] of [dict size $values] points start and settle."
    if {[dict size $checks] > 0} {
        puts "\n## start, $caseName: unit current at the end of the 0 V hold (nA)\n"
        puts [study::grid $checks $usedCorners $temperatures]
    }
}

# MISMATCH

if {[dict size $mcDc] > 0} {
    set units {}
    set failed 0
    dict for {seed figures} $mcDc {
        if {[dict exists $figures error]} {
            incr failed
        } else {
            lappend units [dict get $figures i_unit_12]
        }
    }
    puts "\n## mismatch, tt_mm 27 °C, seeds 1 to $samples\n"
    if {[catch {reference::statistics $units} stats]} {
        puts "statistics: $stats"
    } else {
        puts "| Figure | Mean | Sigma | Least | Greatest | Failed runs |"
        puts "|---|---|---|---|---|---|"
        puts [format "| unit current at 1.2 V (nA) | %.3f | %.3f | %.3f | %.3f | %d |" \
            [dict get $stats mean] [dict get $stats sigma] [dict get $stats least] [dict get $stats greatest] $failed]
    }
    puts "\n| Case | Samples that start | Latest settling (ms) |"
    puts "|---|---|---|"
    foreach caseName $mismatchCases {
        set good 0
        set latest 0.0
        set supply [reference::supply [dict get $cases $caseName] $startAfter]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            if {![dict exists $mcStart $caseName $seed] || ![dict exists $mcDc $seed]} {
                continue
            }
            set figures [dict get $mcStart $caseName $seed]
            set dcFigures [dict get $mcDc $seed]
            if {[dict exists $figures error] || [dict exists $dcFigures error]} {
                continue
            }
            set verdict [reference::started [dict get $figures i_mark] [dict get $figures i_stop] \
                [dict get $dcFigures i_unit_14] [dict get $limits start_fraction] [dict get $limits start_reached]]
            if {[catch {reference::settle [dict get $figures t_out] [dict get $supply mark] [dict get $supply stop]} settle]} {
                continue
            }
            if {[dict get $verdict pass]} {
                incr good
                set latest [expr {max($latest, $settle)}]
            }
        }
        puts [format "| %s | %d of %d | %.2f |" $caseName $good $samples [expr {$latest*1e3}]]
    }
}

}
