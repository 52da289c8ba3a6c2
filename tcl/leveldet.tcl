namespace eval olitile {
    # Characterised settings of -trip and -hyst: the lvt width of the reference
    # diodes, and the strings of the hysteresis leg.
    variable leveldetTrips {1.2 8}
    variable leveldetHysteresis {0.05 1 0.1 2}
}

# PARAMETERS

proc olitile::leveldet_defaults {} {
    return {trip 1.2 hyst 0.1 name ""}
}

proc olitile::leveldet_check {arguments} {
    variable leveldetTrips
    variable leveldetHysteresis
    set command olitile::leveldet
    set parameters [olitile::options $command [olitile::leveldet_defaults] $arguments]
    dict with parameters {}

    set refWidth ""
    dict for {value width} $leveldetTrips {
        if {[string is double -strict $trip] && abs($trip - $value) < 1e-9} {
            set refWidth $width
        }
    }
    if {$refWidth eq ""} {
        error "$command: -trip $trip is not a characterised trip ([join [dict keys $leveldetTrips] {, }] V)"
    }
    set legs ""
    dict for {value strings} $leveldetHysteresis {
        if {[string is double -strict $hyst] && abs($hyst - $value) < 1e-9} {
            set legs $strings
        }
    }
    if {$legs eq ""} {
        error "$command: -hyst $hyst is not a characterised hysteresis ([join [dict keys $leveldetHysteresis] {, }] V)"
    }
    if {$name eq ""} {
        set name leveldet
        if {abs($trip - 1.2) > 1e-9 || abs($hyst - 0.1) > 1e-9} {
            append name _[olitile::size_tag $trip]_[olitile::size_tag $hyst]
        }
    } else {
        olitile::name_check $command $name
    }
    dict set parameters name $name
    dict set parameters refWidth $refWidth
    dict set parameters legs $legs
    return $parameters
}

# DEVICES
# Each group is {name model w l series parallel drain gate source body}. A
# group of S in series and P in parallel is P strings of S fingers with a
# common gate; LVS sees each finger.

proc olitile::leveldet_groups {parameters} {
    set refWidth [dict get $parameters refWidth]
    set legs [dict get $parameters legs]
    set nvt nfet_01v8
    set lvt nfet_01v8_lvt
    set pvt pfet_01v8
    set groups {}

    # BIAS AND LIMITERS
    lappend groups {lk nfet_01v8_lvt 9 1 1 4 pb VSS VSS VSS}
    lappend groups {bias pfet_01v8 1 2 1 1 pb pb VDD VDD}
    lappend groups {ls pfet_01v8 1 2 1 4 ts pb VDD VDD}
    lappend groups {lr pfet_01v8 1 2 1 4 tr pb VDD VDD}
    lappend groups {bys pfet_01v8 1 1 2 1 ts ts VDD VDD}
    lappend groups {byr pfet_01v8 1 1 2 1 tr tr VDD VDD}

    # SENSE STACK
    lappend groups {st nfet_01v8 1 2 2 2 ts VDD s1 VSS}
    lappend groups {sd nfet_01v8 1 2 2 2 s1 s1 es VSS}

    # REFERENCE STACK
    lappend groups {rt nfet_01v8 1 2 2 2 tr VDD r1 VSS}
    lappend groups [list rd1 $lvt $refWidth 1 2 4 r1 r1 r2 VSS]
    lappend groups [list rd2 $lvt $refWidth 1 2 4 r2 r2 r3 VSS]
    lappend groups [list rd3 $lvt $refWidth 1 2 4 r3 r3 er VSS]
    lappend groups [list hl $nvt 1 2 2 $legs tr OUT r1 VSS]

    # COMPARATOR
    lappend groups {ma nfet_01v8 2 16 2 1 da r1 tail VSS}
    lappend groups {mb nfet_01v8 2 16 2 1 db s1 tail VSS}
    lappend groups {pt pfet_01v8 1 2 1 4 nt pb VDD VDD}
    lappend groups {nt nfet_01v8 1 4 1 2 nt nt VSS VSS}
    lappend groups {mt nfet_01v8 1 4 1 2 tail nt VSS VSS}
    lappend groups {pa pfet_01v8 8 4 1 1 da da VDD VDD}
    lappend groups {pw pfet_01v8 8 4 1 1 w da VDD VDD}
    lappend groups {pb pfet_01v8 8 4 1 1 db db VDD VDD}
    lappend groups {pc pfet_01v8 8 4 1 1 nc db VDD VDD}
    lappend groups {nc nfet_01v8 4 8 1 1 nc nc VSS VSS}
    lappend groups {nw nfet_01v8 4 8 1 1 w nc VSS VSS}
    lappend groups {ne nfet_01v8 0.42 16 2 1 w nt VSS VSS}
    lappend groups {sk nfet_01v8_lvt 0.42 4 1 1 w VSS VSS VSS}

    # OUTPUT LATCH AND LOAD SWITCH
    lappend groups {hd pfet_01v8 1 2 1 1 OUTB pb VDD VDD}
    lappend groups {i1n nfet_01v8 1 1 1 1 OUTB w VSS VSS}
    lappend groups {lat pfet_01v8 0.42 20 1 1 OUTB OUT VDD VDD}
    lappend groups {i2p pfet_01v8 1 4 1 1 OUT OUTB VDD VDD}
    lappend groups {i2n nfet_01v8 2 0.5 1 1 OUT OUTB VSS VSS}
    lappend groups {sw pfet_01v8 2 0.5 1 1 VLOAD OUTB VDD VDD}
    return $groups
}

# Junctions and capacitors, each {name model terminals size}.
proc olitile::leveldet_parts {parameters} {
    return {
        {qs sky130_fd_pr__pnp_05v5_W0p68L0p68 {VSS VSS es} {}}
        {qr sky130_fd_pr__pnp_05v5_W3p40L3p40 {VSS VSS er} {}}
        {co sky130_fd_pr__cap_mim_m3_1 {OUT VSS} {W=5 L=5}}
        {cb sky130_fd_pr__cap_mim_m3_1 {VDD OUTB} {W=5 L=5}}
    }
}

# Fingers of one group as {name drain gate source body}, with the inner nodes
# of each string named after the group.
proc olitile::leveldet_fingers {group} {
    lassign $group name model w l series parallel drain gate source body
    set fingers {}
    for {set string 1} {$string <= $parallel} {incr string} {
        set top $drain
        for {set position 1} {$position <= $series} {incr position} {
            set bottom [expr {$position == $series ? $source : "${name}_${string}_$position"}]
            lappend fingers [list $name$string$position $top $gate $bottom $body]
            set top $bottom
        }
    }
    return $fingers
}

# NETLIST

proc olitile::leveldet_netlist {parameters} {
    set name [dict get $parameters name]
    set lines [list ".subckt $name VDD VSS OUT OUTB VLOAD"]
    foreach group [olitile::leveldet_groups $parameters] {
        lassign $group - model w l
        foreach finger [olitile::leveldet_fingers $group] {
            lassign $finger finger drain gate source body
            lappend lines "X$finger $drain $gate $source $body sky130_fd_pr__$model W=[format %g $w] L=[format %g $l]"
        }
    }
    foreach part [olitile::leveldet_parts $parameters] {
        lassign $part part model terminals size
        lappend lines [string trimright "X$part [join $terminals] $model $size"]
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}
