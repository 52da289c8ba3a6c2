namespace eval olitile {}

# CENTROID CHECK
# Compares the centroids of two devices of a flat layout, each the area-weighted
# mean of its channel rectangles. Magic extracts the cell to tell which device
# owns each channel, because tracing the gate poly through its contacts and
# straps in Tcl would miss a short or an open that the extraction sees. The
# rectangles come from the .mag file, since the extraction gives only one corner
# of each transistor. A device is every transistor whose gate is the named net
# (-by gate), or whose source or drain is (-by diffusion, for a mirror with one
# shared gate). The centroids may differ by one 5 nm grid step in x and in y.

proc olitile::centroid_check {path first second args} {
    variable build
    set options [olitile::options olitile::centroid_check {by gate workdir ""} $args]
    set by [dict get $options by]
    if {$by ni {gate diffusion}} {
        error "olitile::centroid_check: -by $by is not gate or diffusion"
    }
    if {$first eq $second} {
        error "olitile::centroid_check: both devices are $first"
    }
    set cell [file rootname [file tail $path]]
    set workdir [dict get $options workdir]
    if {$workdir eq ""} {
        set workdir [file join $build centroid $cell]
    }

    set layout [olitile::channel_rects $path]
    set devices [olitile::extracted_devices $path $workdir]
    set step [dict get $layout step]

    # channels by device
    set regions [olitile::channel_regions [dict get $layout rects]]
    set sums [dict create $first {0 0 0} $second {0 0 0}]
    set matched {}
    foreach region $regions {
        set owners {}
        foreach device $devices index [lsearch -all $devices *] {
            lassign [dict get $device corner] x y
            foreach rect $region {
                lassign $rect x1 y1 x2 y2
                if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
                    lappend owners $index
                    break
                }
            }
        }
        lassign [lindex $region 0] x1 y1
        if {[llength $owners] != 1} {
            error "olitile::centroid_check: the channel at ($x1, $y1) in $path belongs to [llength $owners] extracted devices"
        }
        lappend matched {*}$owners
        set owner [lindex $devices $owners]
        if {$by eq "gate"} {
            set nets [list [dict get $owner gate]]
        } else {
            set nets [dict get $owner terminals]
        }
        foreach net [list $first $second] {
            if {$net ni $nets} continue
            lassign [dict get $sums $net] area xSum ySum
            foreach rect $region {
                lassign $rect x1 y1 x2 y2
                set piece [expr {($x2 - $x1) * ($y2 - $y1)}]
                set area [expr {$area + $piece}]
                set xSum [expr {$xSum + $piece * ($x1 + $x2) / 2.0}]
                set ySum [expr {$ySum + $piece * ($y1 + $y2) / 2.0}]
            }
            dict set sums $net [list $area $xSum $ySum]
        }
    }

    # A transistor on a layer the reader does not know would drop out of its
    # device's centroid unnoticed.
    if {[llength [lsort -unique $matched]] != [llength $devices]} {
        set missing [expr {[llength $devices] - [llength [lsort -unique $matched]]}]
        error "olitile::centroid_check: $path shows no channel for $missing of its [llength $devices] extracted devices"
    }

    # centroids in um
    set result [dict create]
    set centres {}
    foreach net [list $first $second] {
        lassign [dict get $sums $net] area xSum ySum
        if {$area == 0} {
            error "olitile::centroid_check: no transistor with $net as its [expr {$by eq "gate" ? "gate" : "source or drain"}] in $path"
        }
        set centre [list [expr {$xSum / $area * $step}] [expr {$ySum / $area * $step}]]
        lappend centres $centre
        dict set result $net [lmap value $centre {format %.4f $value}]
    }
    lassign $centres a b
    set dx [expr {abs([lindex $a 0] - [lindex $b 0])}]
    set dy [expr {abs([lindex $a 1] - [lindex $b 1])}]
    set grid 0.005
    dict set result dx [format %.4f $dx]
    dict set result dy [format %.4f $dy]
    dict set result verdict [expr {$dx <= $grid + 1e-9 && $dy <= $grid + 1e-9 ? "pass" : "fail"}]
    return $result
}

# Transistor channel rectangles of a flat .mag file, in its own units, and the
# size of one unit in um. Anything the reader does not understand is an error.
proc olitile::channel_rects {path} {
    if {![file exists $path]} {
        error "olitile::centroid_check: no layout $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {
        error "olitile::centroid_check: $path is not a Magic layout"
    }
    set step 0.01
    set layer ""
    set rects {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
            set step [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer eq "end"} {
                set ended 1
                break
            }
        } elseif {[regexp {^rect } $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] || $x1 >= $x2 || $y1 >= $y2} {
                error "olitile::centroid_check: unreadable line $number of $path: $line"
            }
            if {[regexp {^(mv|sc)?n?[np]mos[a-z]*$} $layer]} {
                lappend rects [list $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp {^use } $line]} {
            error "olitile::centroid_check: $path places subcells, and only flat layouts are read"
        }
    }
    if {!$ended} {
        error "olitile::centroid_check: $path ends before its << end >> line"
    }
    if {[llength $rects] == 0} {
        error "olitile::centroid_check: $path has no transistor channels"
    }
    return [dict create step $step rects $rects]
}

# Channel rectangles grouped into connected regions. Magic cuts a channel into
# several rectangles where other paint meets it, and each region is one device.
proc olitile::channel_regions {rects} {
    set tagged [lmap rect $rects {list channel $rect}]
    lmap region [olitile::regions $tagged] {
        lmap piece $region {lindex $piece 1}
    }
}

# Transistors of the top cell as Magic extracts them: the corner of one of its
# tiles, the gate net and the source and drain nets.
proc olitile::extracted_devices {path workdir} {
    set workdir [file normalize $workdir]
    set cell [file rootname [file tail $path]]
    file delete -force $workdir
    set output [olitile::magic_run [join [list \
        "load [file rootname [file normalize $path]]" \
        "extract path $workdir" \
        "extract all"] \n] $workdir]
    set extFile [file join $workdir $cell.ext]
    if {![file exists $extFile]} {
        error "olitile::centroid_check: Magic wrote no extraction of $path: [lindex [split [string trim $output] \n] end]"
    }
    set handle [open $extFile]
    set text [read $handle]
    close $handle

    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^(device|fet) } $line]} continue
        # device KIND MODEL x1 y1 x2 y2 parameters... "substrate" "gate" ... "term" ... "term" ...
        set nets [regexp -all -inline {"[^"]*"} $line]
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "device" || [llength $nets] < 4 \
                || ![string is integer -strict [lindex $words 3]] || ![string is integer -strict [lindex $words 4]]} {
            error "olitile::centroid_check: unreadable device in $extFile: $line"
        }
        set nets [lmap net $nets {string trim $net \"}]
        lappend devices [dict create corner [lrange $words 3 4] gate [lindex $nets 1] terminals [lrange $nets 2 end]]
    }
    return $devices
}
