namespace eval olitile {
    variable placement [dict create \
        trackPitch 0.8 trackHeight 0.4 jumper 0.3 viaPad 0.4 stub 0.5 leafGap 2.5]
}

# CELLS IN MAGIC

# Starts NAME empty, dropping a copy left in memory by an earlier call.
proc olitile::new_cell {name} {
    olitile::drop_cell $name
    magic::cellname create $name
    magic::load $name
}

# A second save of one name in a session fails when given as a path, so the
# cell's file path is set first.
proc olitile::save_cell {name} {
    variable build
    set directory [file join $build mag]
    file mkdir $directory
    magic::cellname filepath $name $directory
    magic::save
    olitile::use_paths_fix [file join $directory $name.mag]
}

# Magic writes on the first use line of each subcell the folder it read the
# subcell from, relative to where Magic runs, and reads it back relative to
# the file's own folder. The path is written again from the file's folder:
# none for a subcell beside it, else the first folder on the search path
# that holds the subcell.
proc olitile::use_paths_fix {path} {
    set folder [file dirname [file normalize $path]]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set seen {}
    set fixed {}
    foreach line $lines {
        if {[regexp {^(use\s+(\S+)\s+\S+)(\s+\S+)?\s*$} $line -> head child]} {
            set line $head
            if {$child ni $seen} {
                lappend seen $child
                set where [olitile::subcell_folder $child $folder]
                if {$where ne "" && $where ne $folder} {
                    append line " " [olitile::relative_path $where $folder]
                }
            }
        }
        lappend fixed $line
    }
    set handle [open $path w]
    puts -nonewline $handle [join $fixed \n]
    close $handle
}

proc olitile::subcell_folder {cell folder} {
    foreach directory [list $folder {*}[magic::path search]] {
        if {[file exists [file join $directory $cell.mag]]} {
            return [file normalize $directory]
        }
    }
    return ""
}

# Path of folder TARGET seen from folder BASE, both absolute.
proc olitile::relative_path {target base} {
    set to [file split $target]
    set from [file split $base]
    set common 0
    while {$common < [llength $to] && $common < [llength $from] && [lindex $to $common] eq [lindex $from $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {[llength $parts] == 0} {
        return .
    }
    file join {*}$parts
}

# Draws cell NAME with SCRIPT, run in the caller, and saves it. On an error
# the cell shown before is shown again, and the half-drawn cell and every
# cell read in for it are dropped from memory, so that nothing can place or
# save them later and no blank cell is left behind. A file that a failed
# save wrote is removed.
proc olitile::draw_cell {name script} {
    variable build
    set cells [magic::cellname list allcells]
    set shown [magic::cellname list window]
    olitile::new_cell $name
    if {[catch {uplevel 1 $script} message options]} {
        olitile::cells_restore $name $cells $shown
        return -options $options $message
    }
    if {[catch {olitile::save_cell $name} message options]} {
        file delete [file join $build mag $name.mag]
        olitile::cells_restore $name $cells $shown
        return -options $options $message
    }
}

proc olitile::cells_restore {name cells shown} {
    if {$shown ne $name && [magic::cellname list exists $shown] ne "0"} {
        magic::load $shown
    } else {
        magic::load
    }
    set added [list $name]
    foreach cell [magic::cellname list allcells] {
        if {$cell ni $cells && $cell ni $added} {
            lappend added $cell
        }
    }

    # Magic keeps a cell that another cell still uses, so the deletes are
    # repeated until a pass removes nothing more.
    while {[llength $added] > 0} {
        set kept {}
        foreach cell $added {
            if {[magic::cellname list exists $cell] ne "0"} {
                magic::cellname delete $cell
            }
            if {[magic::cellname list exists $cell] ne "0"} {
                lappend kept $cell
            }
        }
        if {[llength $kept] == [llength $added]} {
            break
        }
        set added $kept
    }
}

# A copy shown in the window is swapped for the unnamed cell first, because
# Magic will not delete the cell it shows.
proc olitile::drop_cell {name} {
    if {[magic::cellname list exists $name] eq "0"} {
        return
    }
    if {[magic::cellname list window] eq $name} {
        magic::load
    }
    magic::cellname delete $name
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
    variable placement
    set half [expr {[dict get $placement trackHeight] / 2}]
    olitile::paint metal1 [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]
}

# Metal2 jumper from a via at (x, y1) down to a via1 on the track at y2.
proc olitile::jumper {x y1 y2} {
    variable placement
    set half [expr {[dict get $placement jumper] / 2}]
    set pad [expr {[dict get $placement viaPad] / 2}]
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

# Stub and via of every pin of a leaf, in the leaf's own coordinates. Side pins
# step outward so that their jumpers keep apart, top pins drop their jumper
# through the cell and jog sideways where another jumper is in the way.

proc olitile::leaf_routes {cell} {
    variable placement
    set leaf [olitile::leaf $cell]
    lassign [dict get $leaf box] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set stub [dict get $placement stub]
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
    variable placement
    set a [olitile::leaf $first]
    set b [olitile::leaf $second]
    lassign [dict get $a box] left - right -
    set width [expr {$right - $left}]
    set offset [expr {$width + [dict get $placement leafGap]}]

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
