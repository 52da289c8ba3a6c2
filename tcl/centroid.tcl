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
#
# The check holds a layout to a common centroid. Of the pair patterns only
# ABBA meets it, with an even finger count. ABAB interleaves the devices and
# leaves B one finger pitch from A, and AABB groups them, so both fail by
# design. A mirror meets it, its diode finger sitting at the centre of the
# outputs, for an even output count.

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
            lassign [olitile::box_scale [dict get $device corner] $step] x y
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
        set centre [list [expr {$xSum / $area}] [expr {$ySum / $area}]]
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

# Transistor channel rectangles of a flat layout in um, and the size of one
# unit of the file, in which Magic gives the device corners of its extraction.
proc olitile::channel_rects {path} {
    if {[catch {olitile::layout_read $path} layout]} {
        error "olitile::centroid_check: $layout"
    }
    if {[llength [dict get $layout uses]] > 0} {
        error "olitile::centroid_check: $path places subcells, and only flat layouts are read"
    }
    set rects {}
    dict for {layer boxes} [dict get $layout layers] {
        if {[regexp {^(mv|sc)?n?[np]mos[a-z]*$} $layer]} {
            lappend rects {*}$boxes
        }
    }
    if {[llength $rects] == 0} {
        error "olitile::centroid_check: $path has no transistor channels"
    }
    return [dict create step [dict get $layout unit] rects $rects]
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
    if {[catch {olitile::extract $path $workdir} extraction]} {
        error "olitile::centroid_check: $extraction"
    }
    set extFile [dict get $extraction file]
    set text [dict get $extraction ext]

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
