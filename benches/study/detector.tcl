#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here study.tcl]

# ATTEMPTS
# Sizes in microns. A stack is a list of {model W L count} from VDD down; the
# models are nfet_01v8_lvt (lvt) and nfet_01v8 (nvt). The M_ entries scale a
# mirror leg from the diode it copies, K and K_SHUNT the PMOS legs from the
# PMOS diode. SHUNT_TRIM holds the strappable cells of the shunt stack, of
# which the first TRIM stay in series.

set attempts {
    attempt1 {
        SENSE {{lvt 1 4 2} {lvt 16 4 6}}
        SENSE_DIODE {4 1} SENSE_LIMIT {40 1}
        REF {{lvt 40 1 12}} REF_DIODE {4 1}
        M_REF 4 M_SENSE 9.9 M_HYST 0.5 PMOS {2 4} K 1
        SHUNT {{lvt 1 4 3} {lvt 16 4 8}}
        SHUNT_TRIM {{lvt 16 4 1} {lvt 16 4 1} {lvt 16 4 1}} TRIM 1
        SHUNT_DIODE {4 1} SHUNT_LIMIT {40 1} M_SHUNT 23 K_SHUNT 1
        SWITCH_F {1 0.5} INV_P {1 0.5} INV_N {1 0.5}
        LOAD_SWITCH {2 1} SHUNT_DEVICE {4 0.5} SHUNT_P {1 2} M_SINK 4
    }
    attempt2 {
        SENSE {{nvt 4 1 3}}
        SENSE_DIODE {4 1} SENSE_LIMIT {40 1}
        REF {{lvt 10 1 5}} REF_DIODE {4 1}
        M_REF 4 M_SENSE 4.06 M_HYST 0.85 PMOS {2 4} K 1
        SHUNT {{nvt 4 1 3}}
        SHUNT_TRIM {{lvt 40 1 1} {lvt 40 1 1} {lvt 40 1 1}} TRIM 0
        SHUNT_DIODE {4 1} SHUNT_LIMIT {40 1} M_SHUNT 0.84 K_SHUNT 1
        SWITCH_F {1 0.5} INV_P {1 0.5} INV_N {1 0.5}
        LOAD_SWITCH {2 1} SHUNT_DEVICE {4 0.5} SHUNT_P {1 2} M_SINK 4
    }
    attempt3 {
        SENSE {{nvt 4 1 4}}
        SENSE_DIODE {4 1} SENSE_LIMIT {40 1}
        REF {{lvt 10 1 7}} REF_DIODE {4 1}
        M_REF 4 M_SENSE 7.0 M_HYST 1.3 PMOS {2 4} K 1
        SHUNT {{nvt 4 1 4}}
        SHUNT_TRIM {} TRIM 0
        SHUNT_DIODE {4 1} SHUNT_LIMIT {40 1} M_SHUNT 1.63 K_SHUNT 1
        SWITCH_F {1 0.5} INV_P {1 0.5} INV_N {1 0.5}
        LOAD_SWITCH {2 1} SHUNT_DEVICE {4 0.5} SHUNT_P {1 2} M_SINK 4
    }
}

# NETLIST

namespace eval detector {
    variable models {lvt sky130_fd_pr__nfet_01v8_lvt nvt sky130_fd_pr__nfet_01v8}
}

# A device wider than 20 um is written as equal fingers of at most 20 um, as
# the layout will draw it; LVS merges them again.
proc detector::device {name drain gate source body model w l} {
    variable models
    if {[dict exists $models $model]} {
        set model [dict get $models $model]
    }
    set fingers [expr {int(ceil($w/20.0 - 1e-9))}]
    if {$fingers <= 1} {
        return "X$name $drain $gate $source $body $model W=[format %g $w] L=[format %g $l]"
    }
    set lines {}
    set width [format %g [expr {$w/$fingers}]]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "X${name}_$i $drain $gate $source $body $model W=$width L=[format %g $l]"
    }
    return [join $lines \n]
}

# Diode-connected stack from TOP down to BOTTOM, with inner nodes PREFIX1 on.
proc detector::stack {prefix top bottom cells} {
    set devices {}
    foreach cell $cells {
        lassign $cell model w l count
        for {set i 0} {$i < $count} {incr i} {
            lappend devices [list $model $w $l]
        }
    }
    set lines {}
    set node $top
    set index 0
    foreach device $devices {
        incr index
        set next [expr {$index == [llength $devices] ? $bottom : "$prefix$index"}]
        lassign $device model w l
        lappend lines [device $prefix$index $node $node $next VSS $model $w $l]
        set node $next
    }
    return $lines
}

# Foot of a branch: the diode-connected device over the current-limit device,
# which is gated by LIMIT.
proc detector::foot {name gate limit diode limiter} {
    lassign $diode wd ld
    lassign $limiter wl ll
    return [list \
        [device ${name}g $gate $gate ${name}f VSS lvt $wd $ld] \
        [device ${name}l ${name}f $limit VSS VSS lvt $wl $ll]]
}

# Mirror leg: a copy of DIODE scaled by RATIO.
proc detector::leg {name drain gate source diode ratio} {
    lassign $diode w l
    return [device $name $drain $gate $source VSS lvt [expr {$w*$ratio}] $l]
}

proc detector::netlist {sizes} {
    set s $sizes
    set lines {}

    lappend lines "* SENSE BRANCH" ""
    lappend lines ".subckt detbranch VDD VSS GATE LIMIT"
    lappend lines {*}[stack s VDD GATE [dict get $s SENSE]]
    lappend lines {*}[foot d GATE LIMIT [dict get $s SENSE_DIODE] [dict get $s SENSE_LIMIT]]
    lappend lines ".ends" ""

    lappend lines "* SHUNT BRANCH" ""
    set cells [dict get $s SHUNT]
    set trim [dict get $s TRIM]
    if {$trim > 0} {
        lappend cells {*}[lrange [dict get $s SHUNT_TRIM] 0 [expr {$trim - 1}]]
    }
    lappend lines ".subckt detshunt VDD VSS GATE LIMIT"
    lappend lines {*}[stack s VDD GATE $cells]
    lappend lines {*}[foot d GATE LIMIT [dict get $s SHUNT_DIODE] [dict get $s SHUNT_LIMIT]]
    lappend lines ".ends" ""

    lassign [dict get $s PMOS] wp lp
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    lappend lines "* DETECTOR" ""
    lappend lines ".subckt leveldet VDD VSS OUT OUTB VLOAD"
    lappend lines "* reference branch"
    lappend lines {*}[stack r VDD gb [dict get $s REF]]
    lappend lines [leg rd gb gb VSS [dict get $s REF_DIODE] 1]
    lappend lines "* sense branch"
    lappend lines "Xsense VDD VSS ga gb detbranch"
    lappend lines "* reference current into the PMOS mirror"
    lappend lines [leg rm pd gb VSS [dict get $s REF_DIODE] [dict get $s M_REF]]
    lappend lines [device pd pd pd VDD VDD $plvt $wp $lp]
    lappend lines "* comparator, x high while the reference leg is the stronger"
    lappend lines [device p1 x pd VDD VDD $plvt [expr {$wp*[dict get $s K]}] $lp]
    lappend lines [leg c x ga VSS [dict get $s SENSE_DIODE] [dict get $s M_SENSE]]
    lappend lines "* hysteresis leg, on while OUT is high"
    lappend lines [device f x OUT h VSS nvt {*}[dict get $s SWITCH_F]]
    lappend lines [leg h h ga VSS [dict get $s SENSE_DIODE] [dict get $s M_HYST]]
    lappend lines "* output inverters, pull-ups starved by the reference current"
    lappend lines [device os1 os1 pd VDD VDD $plvt $wp $lp]
    lappend lines [device op1 OUT x os1 VDD $pfet {*}[dict get $s INV_P]]
    lappend lines [device on1 OUT x VSS VSS nvt {*}[dict get $s INV_N]]
    lappend lines [device os2 os2 pd VDD VDD $plvt $wp $lp]
    lappend lines [device op2 OUTB OUT os2 VDD $pfet {*}[dict get $s INV_P]]
    lappend lines [device on2 OUTB OUT VSS VSS nvt {*}[dict get $s INV_N]]
    lappend lines "* load switch"
    lappend lines [device sw VLOAD OUTB VDD VDD $pfet {*}[dict get $s LOAD_SWITCH]]
    lappend lines "* shunt"
    lappend lines "Xclamp VDD VSS gc gb detshunt"
    lappend lines [device q1 sh pd VDD VDD $plvt [expr {$wp*[dict get $s K_SHUNT]}] $lp]
    lappend lines [leg q sh gc VSS [dict get $s SHUNT_DIODE] [dict get $s M_SHUNT]]
    lappend lines "* shunt gate, pulled down by a copy of the reference current"
    lappend lines [device qp sg sh VDD VDD $pfet {*}[dict get $s SHUNT_P]]
    lappend lines [leg qn sg gb VSS [dict get $s REF_DIODE] [dict get $s M_SINK]]
    lappend lines [device shunt VDD sg VSS VSS nvt {*}[dict get $s SHUNT_DEVICE]]
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# STAIRCASE
# Returns the PWL text, the stop time and the end of the 1.3 V hold on the
# way down.
proc detector::staircase {hold edge} {
    set levels [study::levels 850 1550 5]
    lassign [study::staircase $levels $hold $edge] pwl stop ends
    set peak [lsearch -exact $levels 1950]
    set down [lsearch -exact -start [expr {$peak + 1}] $levels 1300]
    return [list $pwl $stop [expr {[lindex $ends $down] - $edge}]]
}

# BENCHES

set corners {tt ss ff sf fs}
set temperatures {-10 27 85}

# Hold time (s) and time steps per hold. The operating-point benches have none,
# and det_clamp keeps its fixed step count in the deck.
set benches {
    sweep {
        deck det_sweep.spice
        figures {trip_rise trip_fall hyst i_load_off i_supply_off vdrop_on}
        hold 0.01
        steps 20
    }
    iq {
        deck det_iq.spice
        figures {iq iq_below iq_above}
        hold 0.1
        steps 400
    }
    shunt {
        deck det_shunt.spice
        figures {i_shunt i_total v_clamp}
        hold 0
        steps 0
    }
    flavor {
        deck det_flavor.spice
        figures {dv stack_trip}
        hold 0
        steps 0
    }
    clamp {
        deck det_clamp.spice
        figures {v_peak v_low v_end}
        hold 0
        steps 0
    }
}

set limits {
    trip_rise {1.10 1.30}
    hyst {0.075 {}}
    iq {{} 15}
    i_load_off {{} 10}
    i_shunt {{} 5}
    v_clamp {{} 1.95}
}
set parallel 3
set mismatchCorner tt_mm
set mismatchTemperature 27

# COMMAND LINE

lassign [study::command_line $argv $attempts attempt [dict create -bench {sweep iq shunt} -points {} -set {} -hold 1 -mc 0 -tag {} -write {}] {-bench -points -set} \
    "usage: tclsh benches/study/detector.tcl ATTEMPT ?-bench sweep,iq,shunt,flavor,clamp? ?-points tt/27,ss/-10? ?-set K=1.2,TRIM=2? ?-hold FACTOR? ?-mc SAMPLES? ?-tag NAME? ?-write FILE?"] attempt options
foreach bench [dict get $options -bench] {
    if {![dict exists $benches $bench]} {
        puts stderr "unknown bench $bench"
        exit 2
    }
}
if {![string is double -strict [dict get $options -hold]] || [dict get $options -hold] <= 0} {
    puts stderr "bad -hold [dict get $options -hold]"
    exit 2
}
if {![string is integer -strict [dict get $options -mc]] || [dict get $options -mc] < 0} {
    puts stderr "bad -mc [dict get $options -mc]"
    exit 2
}

# Sizes given with -set override the attempt, for exploratory runs. A slash
# separates the numbers of a size and a plus sign the cells of a stack, so
# that SENSE=nvt/10/1/4+lvt/10/1/1 reads as {{nvt 10 1 4} {lvt 10 1 1}}.
set sizes [dict get $attempts $attempt]
foreach setting [dict get $options -set] {
    if {![regexp {^([A-Z0-9_]+)=(\S+)$} $setting -> key value] || ![dict exists $sizes $key]} {
        puts stderr "bad -set entry $setting"
        exit 2
    }
    if {$key in {SENSE REF SHUNT SHUNT_TRIM}} {
        set cells {}
        foreach cell [split $value +] {
            lappend cells [split $cell /]
        }
        set value $cells
    } else {
        set value [split $value /]
    }
    dict set sizes $key $value
}
set netlist [detector::netlist $sizes]

if {[dict get $options -write] ne ""} {
    set channel [open [dict get $options -write] w]
    puts -nonewline $channel $netlist
    close $channel
    exit 0
}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
set env(OMP_NUM_THREADS) 1

# JOBS

proc timing {bench hold steps} {
    if {$bench in {shunt flavor clamp}} {
        return {}
    }
    set step [expr {$hold/$steps}]
    if {$bench eq "sweep"} {
        lassign [detector::staircase $hold $step] pwl stop onTime
        return [dict create STAIRCASE $pwl TSTOP [format %.6g $stop] T_ON [format %.6g $onTime] \
            HOLD [format %g $hold] TSTEP [format %.6g $step]]
    }
    set ramp [expr {$hold/10.0}]
    set map [dict create HOLD [format %g $hold] RAMP [format %g $ramp] TSTEP [format %.6g $step]]
    if {$bench eq "iq"} {
        dict set map TSTOP [format %.6g [expr {3*$ramp + 3*$hold}]]
        dict set map T_BELOW_FROM [format %.6g [expr {$ramp + 0.8*$hold}]]
        dict set map T_BELOW_TO [format %.6g [expr {$ramp + $hold}]]
        dict set map T_ABOVE_FROM [format %.6g [expr {3*$ramp + 2.8*$hold}]]
        dict set map T_ABOVE_TO [format %.6g [expr {3*$ramp + 3*$hold}]]
    } else {
        dict set map TSTOP [format %.6g [expr {2*$ramp + 2*$hold}]]
        dict set map T_LOW_FROM [format %.6g [expr {$ramp + 0.8*$hold}]]
        dict set map T_LOW_TO [format %.6g [expr {$ramp + $hold}]]
        dict set map T_HIGH_FROM [format %.6g [expr {2*$ramp + 1.8*$hold}]]
        dict set map T_HIGH_TO [format %.6g [expr {2*$ramp + 2*$hold}]]
    }
    return $map
}

set runFolder [file join $root build study detector [dict get $options -tag]]
file mkdir $runFolder
set jobs {}
set samples [dict get $options -mc]
foreach bench [dict get $options -bench] {
    set setting [dict get $benches $bench]
    if {$samples > 0} {
        set points {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend points [list $mismatchCorner $mismatchTemperature $seed]
        }
    } elseif {[llength [dict get $options -points]] > 0} {
        set points {}
        foreach point [dict get $options -points] {
            lappend points [concat [split $point /] 0]
        }
    } else {
        set points {}
        foreach corner $corners {
            foreach temperature $temperatures {
                lappend points [list $corner $temperature 0]
            }
        }
    }
    set hold [expr {[dict get $setting hold]*[dict get $options -hold]}]
    set steps [expr {int(round([dict get $setting steps]*[dict get $options -hold]))}]
    set map [dict merge [timing $bench $hold $steps] [dict create PDK_ROOT $env(PDK_ROOT)]]

    foreach point $points {
        lassign $point corner temperature seed
        set name "${bench}_${corner}_$temperature"
        if {$seed > 0} {
            append name "_$seed"
        }
        set folder [file join $runFolder $name]
        file delete -force $folder
        file mkdir $folder
        dict set map CORNER $corner
        dict set map TEMP $temperature

        set channel [open [file join $here [dict get $setting deck]]]
        set text [read $channel]
        close $channel
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel [study::substitute $text $map]
        close $channel
        set channel [open [file join $folder leveldet.spice] w]
        puts -nonewline $channel $netlist
        close $channel

        # The kit's models expect ngspice in HSPICE compatibility mode, which
        # must be set before the deck is read, and so must the mismatch seed.
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        if {$seed > 0} {
            puts $channel "set rndseed=$seed"
        }
        close $channel

        lappend jobs [dict create name $name bench $bench corner $corner \
            temperature $temperature seed $seed folder $folder]
    }
}

# RUNS

set finished [study::run_jobs $jobs $parallel]

# FIGURES
# A crashed run, a garbled line or a missing figure makes the point fail.

set results [dict create]
foreach job [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} $finished] {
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
    dict set results [dict get $job name] $job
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

# Judges every point of FIGURE against its limits with study::judge; an upper
# limit is judged on the negated values.
proc verdict {points figure} {
    global limits
    lassign [dict get $limits $figure] low high
    set pass 1
    set worst {}
    if {$low ne ""} {
        set result [study::judge $points $low]
        set pass [dict get $result pass]
        lappend worst "lowest [dict get $result value] at [dict get $result worst]"
    }
    if {$high ne ""} {
        set negated [dict create]
        dict for {point value} $points {
            dict set negated $point [expr {[string is double -strict $value] ? -$value : $value}]
        }
        set result [study::judge $negated [expr {-$high}]]
        set pass [expr {$pass && [dict get $result pass]}]
        set value [dict get $result value]
        if {[string is double -strict $value]} {
            set value [expr {-$value}]
        }
        lappend worst "highest $value at [dict get $result worst]"
    }
    return [list $pass [join $worst ", "]]
}

# REPORT

set lines [list "# leveldet study, [dict get $options -tag]" ""]
lappend lines "Attempt $attempt, hold factor [dict get $options -hold]." ""
lappend lines "| Size | Value |" "|---|---|"
dict for {key value} $sizes {
    lappend lines "| $key | $value |"
}
lappend lines ""
set verdicts {}

set tables {
    sweep {trip_rise %.3f V trip_fall %.3f V hyst %.3f V i_load_off %.2f nA i_supply_off %.2f nA vdrop_on %.2f mV}
    iq {iq %.2f nA iq_below %.2f nA iq_above %.2f nA}
    shunt {i_shunt %.2f nA i_total %.2f nA v_clamp %.3f V}
    flavor {dv %.1f mV stack_trip %.3f V}
    clamp {v_peak %.3f V v_low %.3f V v_end %.3f V}
}
dict for {bench columns} $tables {
    set cells [dict create]
    set values [dict create]
    dict for {name job} $results {
        if {[dict get $job bench] ne $bench} {
            continue
        }
        set key "[dict get $job corner] [dict get $job temperature]"
        if {[dict get $job seed] > 0} {
            set key [dict get $job seed]
        }
        foreach {figureName format unit} $columns {
            dict set cells $figureName $key [figure $job $figureName $format]
            dict set values $figureName $key [expr {[dict exists $job error] ? "failed" : [dict get $job figures $figureName]}]
        }
    }
    if {[dict size $cells] == 0} {
        continue
    }
    lappend lines "## [string totitle $bench]" ""
    foreach {figureName format unit} $columns {
        if {$samples > 0} {
            set numbers {}
            foreach value [dict values [dict get $values $figureName]] {
                if {[string is double -strict $value]} {
                    lappend numbers $value
                }
            }
            set count [llength $numbers]
            if {$count == 0} {
                lappend lines "$figureName ($unit): every sample failed" ""
                continue
            }
            set mean [expr {[tcl::mathop::+ {*}$numbers]/$count}]
            set square 0.0
            foreach number $numbers {
                set square [expr {$square + ($number - $mean)**2}]
            }
            set sigma [expr {$count > 1 ? sqrt($square/($count - 1)) : 0.0}]
            lappend lines "$figureName ($unit) over $count of $samples samples: mean [format $format $mean],\
                sigma [format $format $sigma], least [format $format [tcl::mathfunc::min {*}$numbers]],\
                greatest [format $format [tcl::mathfunc::max {*}$numbers]]" ""
        } else {
            lappend lines "$figureName ($unit)" ""
            lappend lines [study::grid [dict get $cells $figureName] $corners $temperatures] ""
        }
        if {[dict exists $limits $figureName]} {
            set points [dict get $values $figureName]
            if {$figureName eq "iq" && $samples == 0} {
                set points [dict filter $points key "tt 27"]
                if {[dict size $points] == 0} {
                    continue
                }
            }
            lassign [verdict $points $figureName] pass worst
            lassign [dict get $limits $figureName] low high
            if {$low ne "" && $high ne ""} {
                set bound "$low to $high $unit"
            } elseif {$low ne ""} {
                set bound "at least $low $unit"
            } else {
                set bound "at most $high $unit"
            }
            if {$figureName eq "iq" && $samples == 0} {
                append bound " at tt 27 °C"
            }
            lappend lines "[expr {$pass ? "Pass" : "Fail"}] against $bound, $worst." ""
            lappend verdicts $pass
        }
    }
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
