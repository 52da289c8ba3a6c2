namespace eval olitile {
    variable leaves [dict create]
}

# LEAF GEOMETRY
# Reads a leaf .mag and returns its box, the box of each layer and each pin,
# in microns. A pin's side is the cell edge it touches.

proc olitile::leaf {cell} {
    variable leaves
    variable root
    if {[dict exists $leaves $cell]} {
        return [dict get $leaves $cell]
    }
    set path [file join $root mag $cell.mag]
    if {![file exists $path] && [info commands ::olitile::cell_layout] ne ""} {
        set path [olitile::cell_layout $cell]
    }
    if {$path eq "" || ![file exists $path]} {
        error "no leaf layout for $cell"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set unit 0.01
    set layer ""
    set layers [dict create]
    set labels {}
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            set box [list $x1 $y1 $x2 $y2]
            if {[dict exists $layers $layer]} {
                set box [olitile::box_union [dict get $layers $layer] $box]
            }
            dict set layers $layer $box
        } elseif {[regexp {^[rf]label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> pinLayer x1 y1 x2 y2 name]} {
            lappend labels [list $name $pinLayer $x1 $y1 $x2 $y2]
        }
    }
    set all {}
    dict for {name box} $layers {
        if {$name in {labels properties end checkpaint}} continue
        set all [expr {$all eq "" ? $box : [olitile::box_union $all $box]}]
    }
    if {$all eq ""} {
        error "leaf $cell has no geometry"
    }
    lassign $all left bottom right top

    set scaled [dict create]
    dict for {name box} $layers {
        dict set scaled $name [olitile::box_scale $box $unit]
    }
    set pins [dict create]
    foreach label $labels {
        lassign $label name pinLayer x1 y1 x2 y2
        set sides {}
        if {$x1 == $left} {lappend sides left}
        if {$x2 == $right} {lappend sides right}
        if {$y1 == $bottom} {lappend sides bottom}
        if {$y2 == $top} {lappend sides top}
        dict set pins $name [dict create layer $pinLayer \
            box [olitile::box_scale [list $x1 $y1 $x2 $y2] $unit] sides $sides]
    }
    set result [dict create box [olitile::box_scale $all $unit] layers $scaled pins $pins]
    dict set leaves $cell $result
    return $result
}

proc olitile::box_union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

proc olitile::box_scale {box unit} {
    lmap value $box {expr {round($value * $unit * 1000) / 1000.0}}
}
