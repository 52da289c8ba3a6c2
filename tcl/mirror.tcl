namespace eval olitile {}

# PARAMETERS

proc olitile::mirror_defaults {} {
    return {dev pfet_01v8 ratio 1:4 w 2 l 2 name ""}
}

proc olitile::mirror_check {arguments} {
    set command olitile::mirror
    set defaults [olitile::mirror_defaults]
    set parameters [olitile::options $command $defaults $arguments]
    dict with parameters {}

    lassign [olitile::device_check $command $dev $w $l] w l
    if {![regexp {^1:([0-9]+)$} $ratio -> outputs] || ![olitile::whole $outputs 1 16]} {
        error "$command: -ratio $ratio is not 1:N with N a whole number from 1 to 16"
    }
    set outputs [scan $outputs %d]

    # Name from the ratio, with the device and sizes added where they differ
    # from the defaults.
    if {$name eq ""} {
        set name mirror_1to$outputs
        if {$dev ne [dict get $defaults dev]} {
            append name _$dev
        }
        foreach option {w l} {
            if {[set $option] != [dict get $defaults $option]} {
                append name _$option[olitile::size_tag [set $option]]
            }
        }
    } else {
        olitile::name_check $command $name
    }
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters name $name
    dict set parameters outputs $outputs
    return $parameters
}

# FINGERS
# The diode finger sits at the centre with the outputs split as evenly as N
# allows, the extra one on the right, and one dummy at each end.

proc olitile::mirror_fingers {parameters} {
    set outputs [dict get $parameters outputs]
    set leftCount [expr {$outputs / 2}]
    set roles [concat [lrepeat $leftCount OUT] IN [lrepeat [expr {$outputs - $leftCount}] OUT]]
    set fingers [list {dummy B B B}]
    set position 0
    foreach role $roles {
        if {$position < ($outputs + 1) / 2.0} {
            lappend fingers [list $role IN S $role]
        } else {
            lappend fingers [list $role IN $role S]
        }
        incr position
    }
    lappend fingers {dummy B B B}
    return $fingers
}

# NETLIST

proc olitile::mirror_netlist {parameters} {
    dict with parameters {}
    set model sky130_fd_pr__$dev
    set size "W=[format %g $w] L=[format %g $l]"
    set lines [list ".subckt $name IN OUT S B"]
    set output 0
    set dummy 0
    foreach finger [olitile::mirror_fingers $parameters] {
        switch -- [lindex $finger 0] {
            IN {lappend lines "XIN IN IN S B $model $size"}
            OUT {lappend lines "XOUT[incr output] OUT IN S B $model $size"}
            dummy {lappend lines "XD[incr dummy] B B B B $model $size"}
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# COMMAND

proc olitile::mirror {args} {
    set parameters [olitile::mirror_check $args]
    olitile::draw_cell [dict get $parameters name] {olitile::mirror_draw $parameters}
    return [dict get $parameters name]
}

# LAYOUT
# The diode's drain meets the gate on metal1 at its gate contact, so IN needs
# only the gate strap above the row.

proc olitile::mirror_draw {parameters} {
    dict with parameters {}
    set drawn [olitile::row_draw $dev $w $l [olitile::mirror_fingers $parameters] B {IN} {OUT S}]
    olitile::row_track_pin $drawn IN 1 left
    olitile::row_track_pin $drawn OUT 2 right
    olitile::row_track_pin $drawn S 3 left
    olitile::row_tap_pin $drawn B 4
}
