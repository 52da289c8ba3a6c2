namespace eval olitile {
    variable unitPicofarads 2.0
}

# PARAMETERS

proc olitile::dickson_defaults {} {
    return {stages 6 cfly 10p dcts pmos name ""}
}

proc olitile::dickson_check {arguments} {
    variable unitPicofarads
    set parameters [olitile::options olitile::dickson [olitile::dickson_defaults] $arguments]
    dict with parameters {}

    if {![string is integer -strict $stages] || $stages < 2 || $stages > 12} {
        error "olitile::dickson: -stages $stages is not a whole number from 2 to 12"
    }
    if {[catch {olitile::picofarads $cfly} picofarads]} {
        error "olitile::dickson: -cfly $cfly is not a capacitance"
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
    olitile::dickson_draw $parameters
    return [dict get $parameters name]
}

# LAYOUT
# Columns of flying capacitors at the 34.8 um pitch, each stage core under its
# column, node tracks on metal1 in a band below the cores, vertical jumpers on
# metal2, clock rails on metal3 and the top-plate drops between the columns.

namespace eval olitile {
    variable pump [dict create \
        pitch 34.8 unitHeight 33.0 ring 2.0 columnLeft 6.0 columnBottom 7.5 \
        railBottom 4.0 railHeight 2.0 trackPitch 0.8 trackHeight 0.4 jumper 0.3 \
        viaPad 0.4 stub 0.5 leafGap 2.5 coreInset 1.5 \
        padLeft 33.105 padRight 33.595 dropY 3.0]
}

proc olitile::dickson_draw {parameters} {
    variable pump
    variable build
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

    magic::cellname create $name
    magic::load $name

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

    file mkdir [file join $build mag]
    magic::save [file join $build mag $name]
    return $name
}

# DRAWING PRIMITIVES

proc olitile::grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc olitile::paint {layer x1 y1 x2 y2} {
    magic::box [olitile::grid $x1]um [olitile::grid $y1]um [olitile::grid $x2]um [olitile::grid $y2]um
    magic::paint $layer
}

proc olitile::via {type x y size} {
    set half [expr {$size / 2}]
    olitile::paint $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc olitile::place {x y cell {orientation ""}} {
    magic::box [olitile::grid $x]um [olitile::grid $y]um [olitile::grid $x]um [olitile::grid $y]um
    if {$orientation eq ""} {
        magic::getcell $cell
    } else {
        magic::getcell $cell $orientation
    }
}

proc olitile::pin {name index layer x1 y1 x2 y2} {
    olitile::paint $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
}

# Metal1 track with a via1 at each end of the jumpers that land on it.
proc olitile::track {y x1 x2} {
    variable pump
    set half [expr {[dict get $pump trackHeight] / 2}]
    olitile::paint metal1 [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]
}

# Metal2 jumper from a via at (x, y1) down to a via1 on the track at y2.
proc olitile::jumper {x y1 y2} {
    variable pump
    set half [expr {[dict get $pump jumper] / 2}]
    set pad [expr {[dict get $pump viaPad] / 2}]
    olitile::paint metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    olitile::paint metal2 [expr {$x - $pad}] [expr {$y2 - $pad}] [expr {$x + $pad}] [expr {$y2 + $pad}]
    olitile::paint metal1 [expr {$x - $pad}] [expr {$y2 - $pad}] [expr {$x + $pad}] [expr {$y2 + $pad}]
    olitile::via via1 $x $y2 0.26
}

proc olitile::track_y {trackY net} {
    if {[dict exists $trackY $net]} {
        return [dict get $trackY $net]
    }
    if {[regexp {^g[0-9]+$} $net] && [dict exists $trackY gate]} {
        return [dict get $trackY gate]
    }
    error "no track for net $net"
}

# LEAF PLACEMENT
# Places a leaf at (x, y) and brings each pin to its track: a metal1 stub out
# of the cell edge, a via1, and a metal2 jumper down to the band. Returns the
# jumper positions by net.

proc olitile::place_leaf {cell x y nets trackY {localNets {^g[0-9]+$}}} {
    olitile::place $x $y $cell
    set taps [dict create]
    set local [dict create]
    foreach route [olitile::leaf_routes $cell] {
        lassign $route pin stubs viaX viaY
        set net [dict get $nets $pin]
        foreach stub $stubs {
            lassign $stub x1 y1 x2 y2
            olitile::paint [dict get [olitile::leaf $cell] pins $pin layer] [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }
        set jumperX [expr {$x + $viaX}]
        set jumperY [expr {$y + $viaY}]
        set layer [dict get [olitile::leaf $cell] pins $pin layer]
        if {$layer eq "metal2"} {
            olitile::paint metal2 [expr {$jumperX - 0.2}] [expr {$jumperY - 0.2}] [expr {$jumperX + 0.2}] [expr {$jumperY + 0.2}]
            olitile::jumper $jumperX $jumperY [olitile::track_y $trackY $net]
            dict lappend taps $net $jumperX
            continue
        }
        olitile::paint metal1 [expr {$jumperX - 0.2}] [expr {$jumperY - 0.2}] [expr {$jumperX + 0.2}] [expr {$jumperY + 0.2}]
        if {[regexp $localNets $net]} {
            dict set local $net [list $jumperX $jumperY]
            continue
        }
        olitile::via via1 $jumperX $jumperY 0.26
        olitile::paint metal2 [expr {$jumperX - 0.2}] [expr {$jumperY - 0.2}] [expr {$jumperX + 0.2}] [expr {$jumperY + 0.2}]
        olitile::jumper $jumperX $jumperY [olitile::track_y $trackY $net]
        dict lappend taps $net $jumperX
    }
    return [dict create taps $taps local $local]
}

# Metal1 path from the inverter output up beside the switch and over to its
# gate pin.
proc olitile::gate_route {output gate} {
    lassign $output x1 y1
    lassign $gate x2 y2
    olitile::paint metal1 [expr {$x1 - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x1 + 0.15}] [expr {max($y1, $y2) + 0.15}]
    olitile::paint metal1 [expr {min($x1, $x2) - 0.15}] [expr {$y2 - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y2 + 0.15}]
}

# Stub and via of every pin of a leaf, in the leaf's own coordinates. Side pins
# step outward so that their jumpers keep apart, top pins drop their jumper
# through the cell and jog sideways where another jumper is in the way.

proc olitile::leaf_routes {cell} {
    variable pump
    set leaf [olitile::leaf $cell]
    lassign [dict get $leaf box] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set stub [dict get $pump stub]
    set clearance 0.75
    set used {}
    set routes {}

    # Pin boxes relative to the cell's lower-left corner, where it is placed.
    set pins [dict create]
    dict for {pin info} [dict get $leaf pins] {
        lassign [dict get $info box] x1 y1 x2 y2
        dict set info box [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 - $left}] [expr {$y2 - $bottom}]]
        dict set pins $pin $info
    }

    set sides [dict create left {} right {} top {} bottom {}]
    dict for {pin info} $pins {
        set pinSides [dict get $info sides]
        lassign [dict get $info box] x1 - x2 -
        set oneSide [expr {("left" in $pinSides) != ("right" in $pinSides)}]
        if {$oneSide && $x2 - $x1 < $width / 2} {
            dict lappend sides [expr {"left" in $pinSides ? "left" : "right"}] $pin
        } elseif {"bottom" in $pinSides} {
            dict lappend sides bottom $pin
        } elseif {"top" in $pinSides} {
            dict lappend sides top $pin
        } elseif {[llength $pinSides] == 1} {
            dict lappend sides [lindex $pinSides 0] $pin
        } else {
            error "pin $pin of $cell is not on one edge"
        }
    }

    # The lowest pin of a side steps out least, so that no jumper crosses
    # the stub of a pin below it.
    foreach side {left right} direction {-1 1} edge [list 0 $width] {
        set step 0
        set ordered [lsort -real -index 1 [lmap pin [dict get $sides $side] {
            list $pin [lindex [dict get $pins $pin box] 1]
        }]]
        foreach pin [lmap entry $ordered {lindex $entry 0}] {
            lassign [dict get $pins $pin box] x1 y1 x2 y2
            set viaX [expr {$edge + $direction * ($stub + 0.6 * $step)}]
            set middle [expr {($y1 + $y2) / 2}]
            set half [expr {min(0.2, ($y2 - $y1) / 2)}]
            lappend routes [list $pin [list [list [expr {min($edge, $viaX)}] [expr {$middle - $half}] [expr {max($edge, $viaX)}] [expr {$middle + $half}]]] $viaX $middle]
            lappend used $viaX
            incr step
        }
    }

    foreach pin [dict get $sides top] {
        lassign [dict get $pins $pin box] x1 y1 x2 y2
        set center [expr {($x1 + $x2) / 2}]
        set viaX [olitile::free_x $center $used $clearance 0.3 [expr {$width - 0.3}]]
        if {abs($viaX - $center) < 1e-6} {
            set viaY [expr {$height + $stub}]
            set stubs [list [list $x1 $y1 $x2 [expr {$viaY + 0.2}]]]
        } else {
            set viaY [expr {$height + $stub + 0.6}]
            set stubs [list [list $x1 $y1 $x2 [expr {$viaY + 0.2}]] \
                [list [expr {min($x1, $viaX - 0.2)}] [expr {$viaY - 0.2}] [expr {max($x2, $viaX + 0.2)}] [expr {$viaY + 0.2}]]]
        }
        lappend routes [list $pin $stubs $viaX $viaY]
        lappend used $viaX
    }

    foreach pin [dict get $sides bottom] {
        lassign [dict get $pins $pin box] x1 y1 x2 y2
        set center [expr {($x1 + $x2) / 2}]
        set viaX [olitile::free_x $center $used $clearance 0.3 [expr {$width - 0.3}]]
        set viaY [expr {-$stub}]
        if {$viaX - 0.2 >= $x1 - 1e-9 && $viaX + 0.2 <= $x2 + 1e-9} {
            set stubs [list [list [expr {$viaX - 0.2}] [expr {$viaY - 0.2}] [expr {$viaX + 0.2}] $y2]]
        } else {
            set viaY [expr {-$stub - 0.6}]
            set stubs [list [list $x1 [expr {$viaY - 0.2}] $x2 $y2] \
                [list [expr {min($x1, $viaX - 0.2)}] [expr {$viaY - 0.2}] [expr {max($x2, $viaX + 0.2)}] [expr {$viaY + 0.2}]]]
        }
        lappend routes [list $pin $stubs $viaX $viaY]
        lappend used $viaX
    }
    return $routes
}

# Nearest x to CENTER within LOW..HIGH that keeps CLEARANCE from every USED x.
proc olitile::free_x {center used clearance low high} {
    for {set step 0} {$step < 400} {incr step} {
        foreach candidate [list [expr {$center + 0.05 * $step}] [expr {$center - 0.05 * $step}]] {
            if {$candidate < $low - 1e-9 || $candidate > $high + 1e-9} continue
            set free 1
            foreach x $used {
                if {abs($candidate - $x) < $clearance} {
                    set free 0
                    break
                }
            }
            if {$free} {
                return [expr {round($candidate * 200.0) / 200.0}]
            }
        }
    }
    error "no room for a jumper near $center"
}

# Offset from one leaf's origin to the next one's, keeping the well spacings
# (deep n-well to deep n-well 6.3 um, n-well to deep n-well 4.5 um).
proc olitile::leaf_gap {first second} {
    variable pump
    set a [olitile::leaf $first]
    set b [olitile::leaf $second]
    lassign [dict get $a box] left - right -
    set width [expr {$right - $left}]
    set offset [expr {$width + [dict get $pump leafGap]}]

    # Room for the side-pin jumpers of both cells, with their pads.
    set reachA 0.0
    foreach route [olitile::leaf_routes $first] {
        set reachA [expr {max($reachA, [lindex $route 2] - $width)}]
    }
    set reachB 0.0
    foreach route [olitile::leaf_routes $second] {
        set reachB [expr {max($reachB, -[lindex $route 2])}]
    }
    set offset [expr {max($offset, $width + $reachA + $reachB + 0.8)}]
    foreach {layerA layerB spacing} {dnwell dnwell 6.3 nwell dnwell 4.5 dnwell nwell 4.5 nwell nwell 1.27} {
        if {![dict exists $a layers $layerA] || ![dict exists $b layers $layerB]} continue
        set rightA [expr {[lindex [dict get $a layers $layerA] 2] - $left}]
        set leftB [expr {[lindex [dict get $b layers $layerB] 0] - [lindex [dict get $b box] 0]}]
        set offset [expr {max($offset, $rightA + $spacing - $leftB)}]
    }
    return [expr {ceil($offset * 200.0) / 200.0}]
}

# P+ substrate ring, tapped along its length, metal1 on top.
proc olitile::substrate_ring {x1 y1 x2 y2 width} {
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $side a b c d
        olitile::paint metal1 $a $b $c $d
        foreach {layer inset} {psubdiff 0.5 locali 0.4 psubdiffcont 0.7 viali 0.75} {
            olitile::paint $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}
