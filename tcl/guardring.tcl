namespace eval olitile {
    variable ring [dict create \
        minimumWidth 0.29 contact 0.17 liWidth 0.33 clearance 1.0 reach 0.6 \
        wellEnclosure 0.18 wellWidth 0.84 nwellSpacing 1.27 dnwellSpacing 4.5 \
        stubWidth 0.4 padLength 0.5 viaOffset 0.25 maximumWidth 5.0]
}

# PARAMETERS

proc olitile::guardring_defaults {} {
    return {cell "" type p+ width 0.5 net "" name ""}
}

proc olitile::guardring_check {arguments} {
    variable ring
    set parameters [olitile::options olitile::guardring [olitile::guardring_defaults] $arguments]
    dict with parameters {}

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "olitile::guardring: -cell \"$cell\" is not a cell name"
    }
    set layoutPath [olitile::cell_layout $cell]
    if {$layoutPath eq ""} {
        error "olitile::guardring: -cell $cell has no layout in build/mag or mag"
    }
    set schematicPath [olitile::cell_schematic $cell]
    if {$schematicPath eq ""} {
        error "olitile::guardring: -cell $cell has no schematic in build/netlist or cells"
    }
    if {$type ni {p+ n+}} {
        error "olitile::guardring: -type $type is not p+ or n+"
    }
    if {![regexp {^[0-9]*\.?[0-9]+$} $width] || [scan $width %f] <= 0} {
        error "olitile::guardring: -width $width is not a positive length in um"
    }
    set microns [scan $width %f]
    if {$microns < [dict get $ring minimumWidth] - 1e-9} {
        error "olitile::guardring: -width $width is under the [dict get $ring minimumWidth] um tap minimum"
    }
    if {$microns > [dict get $ring maximumWidth] + 1e-9} {
        error "olitile::guardring: -width $width is over the [format %g [dict get $ring maximumWidth]] um limit"
    }
    if {abs($microns * 200 - round($microns * 200)) > 1e-6} {
        error "olitile::guardring: -width $width is off the 0.005 um grid"
    }

    if {[catch {olitile::subckt_read $schematicPath $cell} subckt]} {
        error "olitile::guardring: -cell $cell: $subckt"
    }
    set ports [dict get $subckt ports]
    if {[catch {olitile::layout_layers $cell} layers]} {
        error "olitile::guardring: -cell $cell: $layers"
    }

    # The substrate port is the body of the cell's own nfets when none of them
    # sits in a deep n-well, else VSS where the cell draws a p+ tap. A p+ ring
    # taps the same substrate, so it must take that net rather than add a
    # second name for it, and it can join no other port: extraction leaves
    # such a port split between the ring and the cell, and LVS finds it open.
    set substrate ""
    if {"dnwell" ni $layers} {
        foreach device [dict get $subckt devices] {
            set model [lsearch -glob -nocase $device sky130_fd_pr__*]
            if {$model == 5 && [string match -nocase {*nfet*} [lindex $device $model]]} {
                set body [lindex $device 4]
                if {$body in $ports && $body ni $substrate} {
                    lappend substrate $body
                }
            }
        }
    }
    if {[llength $substrate] > 1} {
        error "olitile::guardring: -cell $cell has nfet bodies on several ports ([join $substrate {, }])"
    }
    if {$substrate eq "" && "VSS" in $ports && "psubdiff" in $layers} {
        set substrate VSS
    }

    if {$net eq ""} {
        if {$type eq "n+"} {
            set net NW
        } elseif {$substrate ne ""} {
            set net $substrate
        } else {
            set net VSS
        }
    } elseif {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "olitile::guardring: -net \"$net\" is not a net name"
    }
    if {$type eq "p+" && $substrate ne "" && $net ne $substrate} {
        error "olitile::guardring: -net $net would short port $substrate of $cell through the substrate"
    }
    if {$type eq "p+" && $substrate eq "" && $net in $ports} {
        error "olitile::guardring: -net $net is a port of $cell that does not reach the substrate, so a p+ ring cannot join it"
    }
    if {$type eq "n+" && $net in $ports} {
        error "olitile::guardring: -net $net is a port of $cell, and an n+ ring is a well of its own"
    }

    if {$name eq ""} {
        set name ${cell}_ring
    } elseif {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "olitile::guardring: -name $name is not a cell name"
    }
    if {$name eq $cell} {
        error "olitile::guardring: -name $name is the enclosed cell itself"
    }
    dict set parameters width $microns
    dict set parameters net $net
    dict set parameters name $name
    dict set parameters ports $ports
    dict set parameters joined [expr {$net in $ports}]
    dict set parameters wells [lsearch -all -inline -regexp $layers {^(nwell|dnwell)$}]

    # The pins are brought out on paper first, so that a cell the ring cannot
    # go around is refused before anything is drawn or written.
    if {[catch {olitile::layout_read $layoutPath} layout]} {
        error "olitile::guardring: -cell $cell: $layout"
    }
    dict set parameters layout $layout
    dict set parameters geometry [olitile::ring_geometry $parameters]
    dict with parameters geometry {}
    olitile::ring_escapes $layout [list $dx $dy] $core $ports $cell
    return $parameters
}

# NETLIST

proc olitile::guardring_netlist {parameters} {
    dict with parameters {}
    set outer $ports
    if {!$joined} {
        lappend outer $net
    }
    set lines [list ".subckt $name [join $outer]"]
    lappend lines "X1 [join $ports] $cell"
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# COMMAND

proc olitile::guardring {args} {
    set parameters [olitile::guardring_check $args]
    set name [dict get $parameters name]
    olitile::draw_cell $name {olitile::guardring_draw $parameters}
    olitile::ringed_add $name
    return $name
}

# LAYOUT
# The ring sits a clearance outside the enclosed cell's outline, wide enough for
# the kit's spacings to the wells the cell contains. Every pin of the cell on
# its outline is brought out over the ring on metal2 (metal3 and up keep their
# own layer) and labelled again at the edge of the ring cell. The enclosed cell
# is shifted so that the ring cell starts at the origin.

proc olitile::ring_geometry {parameters} {
    variable ring
    dict with parameters {}
    lassign [olitile::layout_box $layout] left bottom right top

    set clearance [dict get $ring clearance]
    if {$type eq "n+"} {
        set enclosure [olitile::ring_well_enclosure $width]
        if {"nwell" in $wells} {
            set clearance [expr {max($clearance, [dict get $ring nwellSpacing] + $enclosure)}]
        }
        if {"dnwell" in $wells} {
            set clearance [expr {max($clearance, [dict get $ring dnwellSpacing] + $enclosure)}]
        }
    }
    set clearance [expr {ceil($clearance * 200.0 - 1e-6) / 200.0}]
    set distance [expr {$clearance + $width + [dict get $ring reach]}]

    set dx [expr {$distance - $left}]
    set dy [expr {$distance - $bottom}]
    dict create dx $dx dy $dy distance $distance \
        core [list $distance $distance [expr {$right + $dx}] [expr {$top + $dy}]] \
        inner [list [expr {$distance - $clearance}] [expr {$distance - $clearance}] \
            [expr {$right + $dx + $clearance}] [expr {$top + $dy + $clearance}]] \
        outline [list 0 0 [expr {$right + $dx + $distance}] [expr {$top + $dy + $distance}]]
}

proc olitile::guardring_draw {parameters} {
    dict with parameters {}
    dict with geometry {}

    # A cell that Magic cannot find is placed as an empty box, so the search
    # path is looked at first.
    if {[magic::cellname list exists $cell] eq "0" && ![olitile::on_search_path $cell]} {
        error "olitile::guardring: Magic cannot find $cell on its search path; give addpath [olitile::shown_path [file dirname [olitile::cell_layout $cell]]] first"
    }
    olitile::place $distance $distance $cell

    # Magic's outline of the instance must be the one read from the file, or
    # the ring and the pin escapes would miss it.
    set units [magic::units]
    magic::units microns
    set placed [magic::box values]
    magic::units {*}$units
    foreach value $placed expected $core {
        if {abs($value - $expected) > 0.003} {
            error "olitile::guardring: Magic's $cell is not the layout in [olitile::shown_path [olitile::cell_layout $cell]] (placed at $placed, not at $core); put its folder first on the search path"
        }
    }

    olitile::tap_ring $inner $width $type $net [expr {$joined ? [lsearch -exact $ports $net] + 1 : [llength $ports] + 1}]
    olitile::ring_pins $layout [list $dx $dy] $core $outline $ports $cell

    magic::property olitile_ring [list $type $net $cell]
}

proc olitile::on_search_path {cell} {
    foreach directory [magic::path search] {
        if {[file exists [file join $directory $cell.mag]]} {
            return 1
        }
    }
    return 0
}

# Path relative to the folder Magic runs in, where it lies below it.
proc olitile::shown_path {path} {
    set here [file normalize [pwd]]
    set path [file normalize $path]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    return $path
}

# Tap, contacts, li and metal1 around INNER, then a metal1 tab out to the left
# edge of the cell carrying the ring's pin.
proc olitile::tap_ring {inner width type net index} {
    variable ring
    lassign $inner x1 y1 x2 y2
    set tap [expr {$type eq "p+" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$type eq "p+" ? "psubdiffcont" : "nsubdiffcont"}]
    set liWidth [expr {min($width, [dict get $ring liWidth])}]
    set contactWidth [dict get $ring contact]

    if {$type eq "n+"} {
        set enclosure [olitile::ring_well_enclosure $width]
        set outer [expr {$width + $enclosure}]
        olitile::loop nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] \
            [expr {$x2 + $outer}] [expr {$y2 + $outer}] [expr {$width + 2 * $enclosure}]
    }
    olitile::loop $tap [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}] $width
    olitile::loop metal1 [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}] $width
    set inset [expr {($width - $liWidth) / 2}]
    olitile::loop locali [expr {$x1 - $width + $inset}] [expr {$y1 - $width + $inset}] \
        [expr {$x2 + $width - $inset}] [expr {$y2 + $width - $inset}] $liWidth

    # Contacts stop short of the corners, where a cut would sit closer than
    # 0.12 um to two tap edges at once (licon.7) on a narrow ring.
    set low [expr {($width - $contactWidth) / 2}]
    set high [expr {$low + $contactWidth}]
    foreach layer [list $contact viali] {
        olitile::paint $layer $x1 [expr {$y1 - $width + $low}] $x2 [expr {$y1 - $width + $high}]
        olitile::paint $layer $x1 [expr {$y2 + $width - $high}] $x2 [expr {$y2 + $width - $low}]
        olitile::paint $layer [expr {$x1 - $width + $low}] $y1 [expr {$x1 - $width + $high}] $y2
        olitile::paint $layer [expr {$x2 + $width - $high}] $y1 [expr {$x2 + $width - $low}] $y2
    }

    set tabBottom [expr {$y1 - $width}]
    olitile::paint metal1 0 $tabBottom [expr {$x1 - $width}] [expr {$tabBottom + $width}]
    olitile::paint metal1 0 $tabBottom [dict get $ring reach] [expr {$tabBottom + $width}]
    magic::label $net c metal1
    magic::port make $index
}

# N-well beyond each edge of an n+ tap, grown on a narrow tap to the well's
# minimum width.
proc olitile::ring_well_enclosure {width} {
    variable ring
    expr {max([dict get $ring wellEnclosure], ([dict get $ring wellWidth] - $width) / 2)}
}

# Closed band of WIDTH inside the box x1 y1 x2 y2.
proc olitile::loop {layer x1 y1 x2 y2 width} {
    olitile::paint $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    olitile::paint $layer $x1 [expr {$y2 - $width}] $x2 $y2
    olitile::paint $layer $x1 $y1 [expr {$x1 + $width}] $y2
    olitile::paint $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# PIN ESCAPES
# A pin on the enclosed cell's outline leaves straight outward from the side
# it covers most. A metal1 pin steps up to metal2 in the clearance, so that it
# crosses the metal1 of the ring. A pin away from the outline, or on li, is
# labelled where it is.

proc olitile::ring_pins {layout shift core outline ports cell} {
    lassign [olitile::ring_escapes $layout $shift $core $ports $cell] escapes inPlace
    dict for {side pins} $escapes {
        foreach escape $pins {
            olitile::ring_escape $side {*}$escape $core $outline
        }
    }
    foreach pin $inPlace {
        lassign $pin name index layer box
        olitile::pin $name $index $layer {*}$box
    }
}

# Escapes by side, each {pin index layer centre half-width} in order along the
# side, and the pins labelled where they are. Two escapes on one side closer
# than 0.3 um are an error.
proc olitile::ring_escapes {layout shift core ports cell} {
    variable ring
    lassign $core left bottom right top
    lassign $shift dx dy
    set stub [dict get $ring stubWidth]
    set escapes [dict create left {} right {} bottom {} top {}]
    set inPlace {}

    foreach label [dict get $layout labels] {
        set pin [dict get $label name]
        if {[dict get $label port] == 0 || $pin ni $ports} continue
        set layer [dict get $label layer]
        lassign [dict get $label box] x1 y1 x2 y2
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $dy}]
        set y2 [expr {$y2 + $dy}]
        set index [expr {[lsearch -exact $ports $pin] + 1}]

        set side ""
        set longest 0
        foreach candidate {left right bottom top} touches [list \
            [expr {abs($x1 - $left) < 1e-6}] [expr {abs($x2 - $right) < 1e-6}] \
            [expr {abs($y1 - $bottom) < 1e-6}] [expr {abs($y2 - $top) < 1e-6}]] \
            span [list [expr {$y2 - $y1}] [expr {$y2 - $y1}] [expr {$x2 - $x1}] [expr {$x2 - $x1}]] {
            if {$touches && $span > $longest + 1e-6} {
                set side $candidate
                set longest $span
            }
        }
        if {$side eq "" || ![regexp {^metal[1-5]$} $layer]} {
            lappend inPlace [list $pin $index $layer [list $x1 $y1 $x2 $y2]]
            continue
        }
        if {$side in {left right}} {
            set low $y1
            set high $y2
        } else {
            set low $x1
            set high $x2
        }
        switch -- $layer {
            metal1 {set half [expr {$stub / 2}]}
            metal2 {set half [expr {min($stub, $high - $low) / 2}]}
            default {set half [expr {min(1.0, $high - $low) / 2}]}
        }
        dict lappend escapes $side [list $pin $index $layer [expr {($low + $high) / 2}] $half]
    }

    dict for {side pins} $escapes {
        set pins [lsort -real -index 3 $pins]
        for {set i 1} {$i < [llength $pins]} {incr i} {
            lassign [lindex $pins [expr {$i - 1}]] pinA - layerA centerA halfA
            lassign [lindex $pins $i] pinB - layerB centerB halfB
            set shared [expr {$layerA eq $layerB || ([lsearch {metal1 metal2} $layerA] >= 0 && [lsearch {metal1 metal2} $layerB] >= 0)}]
            if {$shared && $centerB - $centerA < $halfA + $halfB + 0.3 - 1e-6} {
                error "olitile::guardring: pins $pinA and $pinB of $cell are too close on the $side side to bring out"
            }
        }
        dict set escapes $side $pins
    }
    list $escapes $inPlace
}

proc olitile::ring_escape {side pin index layer center half core outline} {
    variable ring
    lassign $core left bottom right top
    lassign $outline - - width height
    switch -- $side {
        left {set edge $left; set end 0}
        right {set edge $right; set end $width}
        bottom {set edge $bottom; set end 0}
        top {set edge $top; set end $height}
    }
    set length [expr {abs($end - $edge)}]
    set pinLength [dict get $ring reach]

    if {$layer eq "metal1"} {
        set pad [dict get $ring padLength]
        set offset [dict get $ring viaOffset]
        olitile::side_paint $side $edge metal1 0 $pad [expr {$center - $half}] [expr {$center + $half}]
        olitile::side_paint $side $edge metal2 [expr {$offset - 0.2}] $length [expr {$center - $half}] [expr {$center + $half}]
        lassign [olitile::side_point $side $edge $offset $center] x y
        olitile::via via1 $x $y 0.26
        set layer metal2
    } else {
        olitile::side_paint $side $edge $layer 0 $length [expr {$center - $half}] [expr {$center + $half}]
    }
    lassign [olitile::side_box $side $edge [expr {$length - $pinLength}] $length [expr {$center - $half}] [expr {$center + $half}]] x1 y1 x2 y2
    olitile::pin $pin $index $layer $x1 $y1 $x2 $y2
}

# Side coordinates: U runs outward from the cell edge, V along it.
proc olitile::side_box {side edge u1 u2 v1 v2} {
    switch -- $side {
        left {list [expr {$edge - $u2}] $v1 [expr {$edge - $u1}] $v2}
        right {list [expr {$edge + $u1}] $v1 [expr {$edge + $u2}] $v2}
        bottom {list $v1 [expr {$edge - $u2}] $v2 [expr {$edge - $u1}]}
        top {list $v1 [expr {$edge + $u1}] $v2 [expr {$edge + $u2}]}
    }
}

proc olitile::side_point {side edge u v} {
    lrange [olitile::side_box $side $edge $u $u $v $v] 0 1
}

proc olitile::side_paint {side edge layer u1 u2 v1 v2} {
    olitile::paint $layer {*}[olitile::side_box $side $edge $u1 $u2 $v1 $v2]
}

# RINGED CELLS
# build/ringed lists every cell guardring has written, one a line.

proc olitile::ringed_add {name} {
    variable build
    set path [file join $build ringed]
    set names {}
    if {[file exists $path]} {
        set handle [open $path]
        set names [regexp -all -inline {\S+} [read $handle]]
        close $handle
    }
    if {$name ni $names} {
        lappend names $name
    }
    set handle [open $path w]
    puts $handle [join $names \n]
    close $handle
}
