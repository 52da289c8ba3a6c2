namespace eval olitile {}

# ROW ASSEMBLY
# Places cells in one row with the well spacings between them, and joins
# every net on a metal1 track in a band below the row, through the same pin
# stubs and metal2 jumpers as the pump. Ports leave the band at the west edge
# on metal2. INSTANCES is a list of {name cell {pin net ...}}.

proc olitile::assemble_nets {instances ports} {
    set nets $ports
    foreach instance $instances {
        lassign $instance - cell connections
        dict for {pin net} $connections {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc olitile::assemble_netlist {name instances ports} {
    set lines [list ".subckt $name [join $ports]"]
    foreach instance $instances {
        lassign $instance instanceName cell connections
        lappend lines [olitile::instance $instanceName $cell $connections]
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc olitile::assemble_draw {name instances ports} {
    olitile::draw_cell $name {olitile::assemble_paint $name $instances $ports}
    return $name
}

proc olitile::assemble_paint {name instances ports} {
    variable placement
    set pitch [dict get $placement trackPitch]

    set trackY [dict create]
    set y 1.0
    foreach net [olitile::assemble_nets $instances $ports] {
        dict set trackY $net $y
        set y [expr {$y + $pitch}]
    }
    set rowBottom [expr {$y + 2.0}]

    set x 3.0
    set previous ""
    set taps [dict create]
    foreach instance $instances {
        lassign $instance instanceName cell connections
        if {$previous ne ""} {
            set x [expr {$x + [olitile::leaf_gap $previous $cell]}]
        }
        set placed [olitile::place_leaf $cell $x $rowBottom $connections $trackY {^$}]
        dict for {net xs} [dict get $placed taps] {
            dict lappend taps $net {*}$xs
        }
        set previous $cell
    }

    set index 0
    foreach port $ports {
        incr index
        if {![dict exists $taps $port]} {
            error "port $port of $name reaches no cell"
        }
        set y [dict get $trackY $port]
        olitile::via via1 1.0 $y 0.26
        olitile::paint metal2 0 [expr {$y - 0.2}] 1.2 [expr {$y + 0.2}]
        olitile::pin $port $index metal2 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
        dict lappend taps $port 1.0
    }
    dict for {net xs} $taps {
        olitile::track [dict get $trackY $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}
