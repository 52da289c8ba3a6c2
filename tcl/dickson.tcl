namespace eval olitile {
    variable unitPicofarads 2.0
    variable cflyMaximum 20.0 ;# pF, ten units a column
}

# PARAMETERS

proc olitile::dickson_defaults {} {
    return {stages 6 cfly 10p dcts pmos name ""}
}

proc olitile::dickson_check {arguments} {
    variable unitPicofarads
    variable cflyMaximum
    set parameters [olitile::options olitile::dickson [olitile::dickson_defaults] $arguments]
    dict with parameters {}

    if {![olitile::whole $stages 2 12]} {
        error "olitile::dickson: -stages $stages is not a whole number from 2 to 12"
    }
    set stages [scan $stages %d]
    if {[catch {olitile::picofarads $cfly} picofarads]} {
        error "olitile::dickson: -cfly $cfly $picofarads"
    }
    if {$picofarads > $cflyMaximum + 1e-9} {
        error "olitile::dickson: -cfly $cfly is over the [format %g $cflyMaximum]p limit"
    }
    set units [expr {round($picofarads / $unitPicofarads)}]
    if {$units < 1 || abs($units * $unitPicofarads - $picofarads) > 1e-9} {
        error "olitile::dickson: -cfly $cfly is not a whole multiple of the 2p unit"
    }
    switch -- $dcts {
        pmos {}
        nmos {error "olitile::dickson: -dcts nmos, the all-NMOS variant, is not built"}
        default {error "olitile::dickson: -dcts $dcts is not pmos or nmos"}
    }
    if {$name eq ""} {
        set name dickson$stages
        if {$units != 5} {
            append name _[format %g $picofarads]p
        }
    } elseif {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "olitile::dickson: -name $name is not a cell name"
    }
    dict set parameters stages $stages
    dict set parameters name $name
    dict set parameters units $units
    return $parameters
}

# CONNECTIONS
# Node k is the top plate of flying capacitor k; node 0 is VIN and node
# stages+1 is VOUT. Switch k charges node k from node k-1.

proc olitile::dickson_node {parameters k} {
    set stages [dict get $parameters stages]
    if {$k == 0} {return VIN}
    if {$k == $stages + 1} {return VOUT}
    return n$k
}

proc olitile::dickson_switches {parameters} {
    set stages [dict get $parameters stages]
    set switches {}
    for {set k 1} {$k <= $stages + 1} {incr k} {
        set previous [olitile::dickson_node $parameters [expr {$k - 1}]]
        set node [olitile::dickson_node $parameters $k]
        if {$k <= 2} {
            set next [olitile::dickson_node $parameters [expr {$k + 1}]]
            set bottom [olitile::dickson_node $parameters [expr {$k - 1}]]
            lappend switches $k dcts_n [list A $previous B $node G g$k NW $next VSS VSS] \
                [olitile::dickson_inverter $k] [list IN $node OUT g$k TOP $next BOT $bottom VSS VSS]
        } else {
            set bottom [olitile::dickson_node $parameters [expr {$k - 2}]]
            lappend switches $k dcts [list A $previous B $node G g$k VSS VSS] \
                clkinv [list IN $previous OUT g$k TOP $node BOT $bottom VSS VSS]
        }
    }
    return $switches
}

# S1 alone gets the wider NMOS, because that NMOS turns S1 off with only
# n1 - VIN of drive and a slow turn-off lets S1 conduct back into VIN.
proc olitile::dickson_inverter {k} {
    expr {$k == 1 ? "clkinv_wide" : "clkinv"}
}

proc olitile::dickson_phase {k} {
    expr {$k % 2 ? "PH1" : "PH2"}
}

# NETLIST

proc olitile::dickson_netlist {parameters} {
    dict with parameters {}
    set lines [list ".subckt $name VIN PH1 PH2 VOUT VSS"]

    lappend lines "* SWITCHES AND GATE INVERTERS"
    foreach {k cell switch inverterCell inverter} [olitile::dickson_switches $parameters] {
        lappend lines [olitile::instance XS$k $cell $switch]
        lappend lines [olitile::instance XI$k $inverterCell $inverter]
    }

    lappend lines "* FLYING CAPACITORS"
    for {set k 1} {$k <= $stages} {incr k} {
        set node [olitile::dickson_node $parameters $k]
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines [olitile::instance XC${k}_$unit mim2p [list TOP $node BOT [olitile::dickson_phase $k]]]
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# COMMAND

proc olitile::dickson {args} {
    set parameters [olitile::dickson_check $args]
    olitile::draw_cell [dict get $parameters name] {olitile::dickson_draw $parameters}
    return [dict get $parameters name]
}

# LAYOUT
# Columns of flying capacitors at the 34.8 um pitch, each stage core under its
# column, node tracks on metal1 in a band below the cores, vertical jumpers on
# metal2, clock rails on metal3 and the top-plate drops between the columns.

namespace eval olitile {
    variable pump [dict create \
        pitch 34.8 unitHeight 33.0 ring 2.0 columnLeft 6.0 columnBottom 7.5 \
        railBottom 4.0 railHeight 2.0 trackPitch 0.8 coreInset 1.5 \
        padLeft 33.105 padRight 33.595 dropY 3.0]
}

proc olitile::dickson_draw {parameters} {
    variable pump
    dict with parameters {}
    dict with pump {}

    set unit [olitile::leaf mim2p]
    set unitWidth [lindex [dict get $unit box] 2]
    set plateTop [dict get $unit pins TOP box]

    # TRACK BAND
    set nets [list VSS gate]
    for {set k 0} {$k <= $stages + 1} {incr k} {
        lappend nets [olitile::dickson_node $parameters $k]
    }
    set trackY [dict create]
    set y [expr {$columnBottom + $trackPitch}]
    foreach net $nets {
        dict set trackY $net $y
        set y [expr {$y + $trackPitch}]
    }
    set rowBottom [expr {$y + 1.2}]
    set taps [dict create]

    # STAGE CORES
    # The inverter sits left of its switch so that its output and the switch
    # gate meet on a short metal1 path and stay off the track band.
    set coreRight 0
    foreach {k switchCell switchNets inverterCell inverterNets} [olitile::dickson_switches $parameters] {
        set x [expr {$columnLeft + ($k - 1) * $pitch + $coreInset}]
        set ends {}
        foreach {cell nets} [list $inverterCell $inverterNets $switchCell $switchNets] {
            set placed [olitile::place_leaf $cell $x $rowBottom $nets $trackY]
            dict for {net xs} [dict get $placed taps] {
                dict lappend taps $net {*}$xs
            }
            lappend ends {*}[dict values [dict get $placed local]]
            set right [expr {$x + [lindex [dict get [olitile::leaf $cell] box] 2]}]
            set x [expr {$x + [olitile::leaf_gap $inverterCell $switchCell]}]
        }
        olitile::gate_route {*}$ends
        set coreRight [expr {max($coreRight, $right)}]
    }

    # FLYING CAPACITORS AND DROPS
    set columnTop [expr {$columnBottom + $units * $unitHeight}]
    for {set k 1} {$k <= $stages} {incr k} {
        set x [expr {$columnLeft + ($k - 1) * $pitch}]
        for {set row 0} {$row < $units} {incr row} {
            olitile::place $x [expr {$columnBottom + $row * $unitHeight}] mim2p
        }
        if {$k % 2} {
            olitile::paint metal3 $x [expr {$railBottom + $railHeight}] [expr {$x + $unitWidth}] $columnBottom
        } else {
            olitile::paint metal3 $x $columnTop [expr {$x + $unitWidth}] [expr {$columnTop + 1.5}]
        }

        set node [olitile::dickson_node $parameters $k]
        set padX [expr {$x + ($padLeft + $padRight) / 2}]
        set dropAt [expr {$columnBottom + $dropY}]
        set viaY [expr {[dict get $trackY $node] + 0.6}]
        olitile::paint metal4 [expr {$x + [lindex $plateTop 0]}] [expr {$dropAt - 0.5}] [expr {$x + $padRight + 0.065}] [expr {$dropAt + 0.5}]
        olitile::paint metal3 [expr {$x + $padLeft}] [expr {min($viaY, $dropAt) - 0.25}] [expr {$x + $padRight}] [expr {max($viaY, $dropAt) + 0.25}]
        olitile::via via3 $padX $dropAt 0.32
        olitile::via via2 $padX $viaY 0.28
        olitile::paint metal2 [expr {$padX - 0.23}] [expr {$viaY - 0.23}] [expr {$padX + 0.23}] [expr {$viaY + 0.23}]
        olitile::jumper $padX $viaY [dict get $trackY $node]
        dict lappend taps $node $padX
    }

    # OUTLINE
    set right [expr {max($coreRight, $columnLeft + ($stages - 1) * $pitch + $padRight) + 5.0}]
    set top [expr {$columnTop + 1.5 + $railHeight + 2.5}]

    # CLOCK RAILS
    set lastOdd [expr {$stages % 2 ? $stages : $stages - 1}]
    set lastEven [expr {$stages % 2 ? $stages - 1 : $stages}]
    olitile::paint metal3 0 $railBottom [expr {$columnLeft + ($lastOdd - 1) * $pitch + $unitWidth}] [expr {$railBottom + $railHeight}]
    set phase2Bottom [expr {$columnTop + 1.5}]
    olitile::paint metal3 0 $phase2Bottom [expr {$columnLeft + ($lastEven - 1) * $pitch + $unitWidth}] [expr {$phase2Bottom + $railHeight}]

    # TRACKS
    dict for {net xs} $taps {
        if {$net ne "VSS"} {
            olitile::track [olitile::track_y $trackY $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
    olitile::track [dict get $trackY VSS] 1.0 [expr {$right - 1.0}]

    # PINS
    set vinY [dict get $trackY VIN]
    set vinX [expr {$ring + 1.0}]
    olitile::track $vinY $vinX [tcl::mathfunc::min {*}[dict get $taps VIN]]
    olitile::via via1 $vinX $vinY 0.26
    olitile::paint metal2 0 [expr {$vinY - 0.2}] [expr {$vinX + 0.2}] [expr {$vinY + 0.2}]
    olitile::pin VIN 1 metal2 0 [expr {$vinY - 0.2}] 1.0 [expr {$vinY + 0.2}]

    set voutY [dict get $trackY VOUT]
    set voutX [expr {$right - $ring - 1.0}]
    olitile::track $voutY [tcl::mathfunc::max {*}[dict get $taps VOUT]] $voutX
    olitile::via via1 $voutX $voutY 0.26
    olitile::paint metal2 [expr {$voutX - 0.2}] [expr {$voutY - 0.2}] $right [expr {$voutY + 0.2}]
    olitile::pin VOUT 4 metal2 [expr {$right - 1.0}] [expr {$voutY - 0.2}] $right [expr {$voutY + 0.2}]

    olitile::pin PH1 2 metal3 0 $railBottom 1.0 [expr {$railBottom + $railHeight}]
    olitile::pin PH2 3 metal3 0 $phase2Bottom 1.0 [expr {$phase2Bottom + $railHeight}]

    # SUBSTRATE RING
    olitile::substrate_ring 0 0 $right $top $ring
    olitile::pin VSS 5 metal1 0 0 $ring $ring
}

# Metal1 path from the inverter output up beside the switch and over to its
# gate pin.
proc olitile::gate_route {output gate} {
    lassign $output x1 y1
    lassign $gate x2 y2
    olitile::paint metal1 [expr {$x1 - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x1 + 0.15}] [expr {max($y1, $y2) + 0.15}]
    olitile::paint metal1 [expr {min($x1, $x2) - 0.15}] [expr {$y2 - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y2 + 0.15}]
}

