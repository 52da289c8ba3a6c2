namespace eval olitile {
    variable leaves [dict create]
}

# LAYOUT READER
# Reads one .mag file into microns: the rectangles of each layer, the labels
# with their port numbers, the subcell uses and the string properties. Uses
# and their boxes are in the parent's units in every file Magic writes.
# Anything the reader does not understand is an error.

proc olitile::layout_read {path} {
    if {![file exists $path]} {
        error "no layout $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout"
    }

    set unit 0.01
    set section ""
    set layers [dict create]
    set labels {}
    set uses {}
    set properties [dict create]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
                break
            }
            continue
        }
        switch -- $keyword {
            magic - tech - timestamp - checkpaint {}
            magscale {
                lassign [lrange $words 1 2] numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator] || $denominator == 0} {
                    error "unreadable line $number of $path: $line"
                }
                set unit [expr {0.01 * $numerator / $denominator}]
            }
            rect {
                set box [lrange $words 1 4]
                if {[llength $words] != 5 || ![olitile::integers $box]
                        || [lindex $box 0] >= [lindex $box 2] || [lindex $box 1] >= [lindex $box 3]} {
                    error "unreadable line $number of $path: $line"
                }
                if {$section ni {checkpaint labels properties}} {
                    dict lappend layers $section [olitile::box_scale $box $unit]
                }
            }
            rlabel - flabel {
                if {![regexp {^[rf]label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> layer x1 y1 x2 y2 name]} {
                    error "unreadable line $number of $path: $line"
                }
                lappend labels [dict create name $name layer $layer \
                    box [olitile::box_scale [list $x1 $y1 $x2 $y2] $unit] port 0]
            }
            port {
                set index [lindex $words 1]
                if {[llength $labels] == 0 || ![string is integer -strict $index]} {
                    error "unreadable line $number of $path: $line"
                }
                set last [lindex $labels end]
                dict set last port $index
                lset labels end $last
            }
            use {
                lappend uses [dict create cell [lindex $words 1] id [lindex $words 2]]
            }
            transform - box {
                set values [lrange $words 1 end]
                set count [expr {$keyword eq "box" ? 4 : 6}]
                if {[llength $uses] == 0 || [llength $values] != $count || ![olitile::integers $values]} {
                    error "unreadable line $number of $path: $line"
                }
                if {$keyword eq "transform"} {
                    set values [lreplace $values 2 2 [expr {[lindex $values 2] * $unit}]]
                    set values [lreplace $values 5 5 [expr {[lindex $values 5] * $unit}]]
                } else {
                    set values [olitile::box_scale $values $unit]
                }
                set last [lindex $uses end]
                dict set last $keyword $values
                lset uses end $last
            }
            string {
                if {$section eq "properties"} {
                    dict set properties [lindex $words 1] [lrange $words 2 end]
                }
            }
        }
    }
    if {!$ended} {
        error "$path ends before << end >>"
    }
    foreach use $uses {
        if {![dict exists $use transform] || ![dict exists $use box]} {
            error "use [dict get $use id] in $path has no transform or box"
        }
    }
    return [dict create unit $unit layers $layers labels $labels uses $uses properties $properties]
}

proc olitile::integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

proc olitile::box_union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

proc olitile::box_scale {box unit} {
    lmap value $box {expr {round($value * $unit * 1000) / 1000.0}}
}

# Box of a use in the parent, after its transform.
proc olitile::use_box {use} {
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use box] x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {
        expr {round($value * 1000) / 1000.0}
    }
}

# Outline of the paint of a layout, and with USES set, of its subcells too.
proc olitile::layout_box {layout {uses 1}} {
    set all ""
    dict for {layer boxes} [dict get $layout layers] {
        foreach box $boxes {
            set all [expr {$all eq "" ? $box : [olitile::box_union $all $box]}]
        }
    }
    if {$uses} {
        foreach use [dict get $layout uses] {
            set box [olitile::use_box $use]
            set all [expr {$all eq "" ? $box : [olitile::box_union $all $box]}]
        }
    }
    return $all
}

# CELL FILES
# A generated cell is looked up under build/ first, then among the drawn leaves.

proc olitile::cell_layout {cell} {
    variable root
    variable build
    olitile::first_file $cell.mag [list [file join $build mag] [file join $root mag]]
}

proc olitile::cell_schematic {cell} {
    variable root
    variable build
    olitile::first_file $cell.spice [list [file join $build netlist] [file join $root cells]]
}

proc olitile::first_file {name directories} {
    foreach directory $directories {
        set path [file join $directory $name]
        if {[file exists $path]} {
            return $path
        }
    }
    return ""
}

# LEAF GEOMETRY
# Box of a leaf, the box of each of its layers and of each pin, in microns.
# A pin's sides are the cell edges it touches. A drawn leaf in mag/ comes
# before a generated cell of the same name.

proc olitile::leaf {cell} {
    variable leaves
    variable root
    if {[dict exists $leaves $cell]} {
        return [dict get $leaves $cell]
    }
    set path [file join $root mag $cell.mag]
    if {![file exists $path]} {
        set path [olitile::cell_layout $cell]
    }
    if {$path eq ""} {
        error "no leaf layout for $cell"
    }
    set layout [olitile::layout_read $path]
    set all [olitile::layout_box $layout 0]
    if {$all eq ""} {
        error "leaf $cell has no geometry"
    }
    lassign $all left bottom right top

    set layers [dict create]
    dict for {layer boxes} [dict get $layout layers] {
        set union [lindex $boxes 0]
        foreach box [lrange $boxes 1 end] {
            set union [olitile::box_union $union $box]
        }
        dict set layers $layer $union
    }
    set pins [dict create]
    foreach label [dict get $layout labels] {
        lassign [dict get $label box] x1 y1 x2 y2
        set sides {}
        if {$x1 == $left} {lappend sides left}
        if {$x2 == $right} {lappend sides right}
        if {$y1 == $bottom} {lappend sides bottom}
        if {$y2 == $top} {lappend sides top}
        dict set pins [dict get $label name] [dict create layer [dict get $label layer] \
            box [dict get $label box] sides $sides]
    }
    set result [dict create box $all layers $layers pins $pins]
    dict set leaves $cell $result
    return $result
}

# Layers drawn anywhere in a cell's hierarchy.
proc olitile::layout_layers {cell {seen {}}} {
    set path [olitile::cell_layout $cell]
    if {$path eq "" || $cell in $seen} {
        return {}
    }
    lappend seen $cell
    set layout [olitile::layout_read $path]
    set layers [dict keys [dict get $layout layers]]
    foreach use [dict get $layout uses] {
        foreach layer [olitile::layout_layers [dict get $use cell] $seen] {
            if {$layer ni $layers} {
                lappend layers $layer
            }
        }
    }
    return $layers
}

# MAGIC FROM TCLSH

proc olitile::magic_run {script workdir} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rcfile]} {
        error "no Magic set-up at $rcfile"
    }
    file mkdir $workdir
    set scriptFile [file join $workdir run.tcl]
    set handle [open $scriptFile w]
    puts $handle $script
    puts $handle "quit -noprompt"
    close $handle
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $scriptFile 2>@1} output]} {
        error "magic failed: [lindex [split $output \n] end]"
    }
    return $output
}

# EXTRACTION
# Extracts the layout at PATH in a fresh Magic, with its own folder and the
# drawn leaves on the search path. Returns the text of the .ext file of the
# top cell and Magic's output.

proc olitile::extract {path workdir} {
    variable root
    if {![file exists $path]} {
        error "no layout $path"
    }
    set path [file normalize $path]
    set workdir [file normalize $workdir]
    set cell [file rootname [file tail $path]]
    file delete -force $workdir
    set output [olitile::magic_run [join [list \
        "addpath [file dirname $path]" \
        "addpath [file join $root mag]" \
        "load [file rootname $path]" \
        "extract path $workdir" \
        "extract all"] \n] $workdir]
    set extFile [file join $workdir $cell.ext]
    if {![file exists $extFile]} {
        error "Magic wrote no extraction of $path: [lindex [split [string trim $output] \n] end]"
    }
    set handle [open $extFile]
    set text [read $handle]
    close $handle
    return [dict create ext $text file $extFile output $output]
}
