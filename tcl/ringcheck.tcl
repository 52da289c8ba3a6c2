namespace eval olitile {}

# GUARD RING CHECK
# Reads a ring cell written by guardring (the property olitile_ring holds the
# ring's type, net and enclosed cell) and returns its problems: an empty list
# when the tap and the metal1 each close around the enclosed instance, are
# joined by contacts, and the metal1 carries the label of the ring's net. A
# missing or unreadable layout is an error.

proc olitile::ring_check {path} {
    set layout [olitile::layout_read $path]
    set properties [dict get $layout properties]
    if {![dict exists $properties olitile_ring]} {
        return [list "not marked as a ringed cell (no olitile_ring property)"]
    }
    set mark [dict get $properties olitile_ring]
    if {[llength $mark] != 3 || [lindex $mark 0] ni {p+ n+}} {
        error "unreadable olitile_ring property in $path: $mark"
    }
    lassign $mark type net cell

    set instances {}
    foreach use [dict get $layout uses] {
        if {[dict get $use cell] eq $cell} {
            lappend instances $use
        }
    }
    if {[llength $instances] != 1} {
        return [list "holds [llength $instances] instances of $cell, not one"]
    }
    set core [olitile::use_box [lindex $instances 0]]

    set tapLayers [expr {$type eq "p+" ? {psubdiff psubdiffcont} : {nsubdiff nsubdiffcont}}]
    set contactLayer [lindex $tapLayers 1]
    set problems {}

    set taps [olitile::enclosing [olitile::layer_rects $layout $tapLayers] $core]
    if {[llength $taps] == 0} {
        lappend problems "the $type tap is not a closed ring around $cell"
    }
    set metals [olitile::enclosing [olitile::layer_rects $layout {metal1 viali via1}] $core]
    if {[llength $metals] == 0} {
        lappend problems "the metal1 is not a closed ring around $cell"
    }
    if {[llength $problems] > 0} {
        return $problems
    }

    # Contacts in the tap overlapping mcon in the metal1 share their li.
    set tied 0
    foreach contact [olitile::rects_of $taps $contactLayer] {
        foreach mcon [olitile::rects_of $metals viali] {
            if {[olitile::box_overlap $contact $mcon] > 0} {
                set tied 1
                break
            }
        }
        if {$tied} break
    }
    if {!$tied} {
        lappend problems "the $type tap has no contacts to the metal1 ring"
    }

    set names {}
    foreach label [dict get $layout labels] {
        if {[dict get $label layer] ni {metal1 viali via1}} continue
        foreach rect [olitile::rects_of $metals] {
            if {[olitile::box_meet [dict get $label box] $rect]} {
                if {[dict get $label name] ni $names} {
                    lappend names [dict get $label name]
                }
                break
            }
        }
    }
    if {[llength $names] == 0} {
        lappend problems "the metal1 ring has no label"
    } elseif {$names ne [list $net]} {
        lappend problems "the metal1 ring is labelled [join [lsort $names] {, }], not $net"
    }
    return $problems
}

# Every ring cell listed in build/ringed, with its problems.
proc olitile::ring_check_all {} {
    variable build
    set list [file join $build ringed]
    if {![file exists $list]} {
        error "no list of ringed cells at $list"
    }
    set handle [open $list]
    set names [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $names] == 0} {
        error "$list names no cell"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name [olitile::ring_check [file join $build mag $name.mag]]
    }
    return $result
}

# RECTANGLES AND REGIONS
# A region is a list of {layer box} pairs in microns.

proc olitile::layer_rects {layout layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $layout layers $layer]} {
            foreach box [dict get $layout layers $layer] {
                lappend rects [list $layer $box]
            }
        }
    }
    return $rects
}

proc olitile::rects_of {regions {layer ""}} {
    set boxes {}
    foreach region $regions {
        foreach rect $region {
            if {$layer eq "" || [lindex $rect 0] eq $layer} {
                lappend boxes [lindex $rect 1]
            }
        }
    }
    return $boxes
}

proc olitile::box_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$width > 0 && $height > 0 ? $width * $height : 0}
}

# Shares area or an edge; a shared corner alone does not connect.
proc olitile::box_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}
}

# Any common point, for a label that may be a point or a line.
proc olitile::box_meet {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {min($ax2, $bx2) >= max($ax1, $bx1) && min($ay2, $by2) >= max($ay1, $by1)}
}

# Connected pieces of a set of rectangles.
proc olitile::regions {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[olitile::box_touch [lindex $rects $i 1] [lindex $rects $j 1]]} {
                set a [olitile::find_root $parent $i]
                set b [olitile::find_root $parent $j]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [olitile::find_root $parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc olitile::find_root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Pieces that close around BOX: on a grid cut at every rectangle edge, no free
# cell inside BOX can be reached from outside, and BOX is not wholly covered.
proc olitile::enclosing {rects box} {
    set result {}
    foreach region [olitile::regions $rects] {
        if {[olitile::encloses [olitile::rects_of [list $region]] $box]} {
            lappend result $region
        }
    }
    return $result
}

proc olitile::encloses {boxes box} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $boxes {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set covered [dict create]
    set inside {}
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach rect $boxes {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    dict set covered $i,$j 1
                    break
                }
            }
            if {$x > $bx1 && $x < $bx2 && $y > $by1 && $y < $by2 && ![dict exists $covered $i,$j]} {
                lappend inside $i,$j
            }
        }
    }
    if {[llength $inside] == 0} {
        return 0
    }

    set reached [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue] > 0} {
        set queue [lassign $queue cell]
        lassign $cell i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {[dict exists $reached $ni,$nj] || [dict exists $covered $ni,$nj]} continue
            dict set reached $ni,$nj 1
            lappend queue [list $ni $nj]
        }
    }
    foreach cell $inside {
        if {[dict exists $reached $cell]} {
            return 0
        }
    }
    return 1
}
