namespace eval olitile {
    # Minimum W and L from the device defaults in the kit's sky130A.tcl.
    variable mosDevices [dict create \
        nfet_01v8     {channel nfet    diff ndiff contact ndc tap psubdiff tapContact psc well "" wmin 0.42 lmin 0.15} \
        nfet_01v8_lvt {channel nfetlvt diff ndiff contact ndc tap psubdiff tapContact psc well "" wmin 0.42 lmin 0.15} \
        pfet_01v8     {channel pfet    diff pdiff contact pdc tap nsubdiff tapContact nsc well nwell wmin 0.42 lmin 0.15} \
        pfet_01v8_lvt {channel pfetlvt diff pdiff contact pdc tap nsubdiff tapContact nsc well nwell wmin 0.42 lmin 0.35}]

    # Finger row, in um. Every finger is its own diffusion island, so that each
    # one sees the same surroundings and A and B never share a terminal.
    variable fingerRow [dict create \
        sd 0.29 gap 0.3 contactGap 0.06 contact 0.17 endcap 0.13 padGap 0.3 \
        trackPitch 0.8 trackHeight 0.4 topTrack 1.0 bottomTrack 0.6 tapGap 0.5 \
        margin 0.4 pinLength 0.4]
}

# PARAMETERS

proc olitile::pair_defaults {} {
    return {dev nfet_01v8_lvt w 2 l 0.5 m 4 pattern ABBA dummies 1 name ""}
}

proc olitile::pair_check {arguments} {
    set command olitile::pair
    set parameters [olitile::options $command [olitile::pair_defaults] $arguments]
    dict with parameters {}

    lassign [olitile::device_check $command $dev $w $l] w l
    if {![olitile::whole $m 1 32]} {
        error "$command: -m $m is not a whole number from 1 to 32"
    }
    set m [scan $m %d]
    set pattern [string toupper $pattern]
    if {$pattern ni {ABBA ABAB AABB}} {
        error "$command: -pattern [dict get $parameters pattern] is not ABBA, ABAB or AABB"
    }
    if {$pattern ne "ABAB" && $m % 2} {
        error "$command: -m $m is odd, and $pattern needs an even finger count"
    }
    if {![olitile::whole $dummies 0 4]} {
        error "$command: -dummies $dummies is not a whole number from 0 to 4"
    }
    set dummies [scan $dummies %d]
    if {$name eq ""} {
        set name [format pair_%s_w%s_l%s_m%d_%s_d%d $dev [olitile::size_tag $w] [olitile::size_tag $l] \
            $m [string tolower $pattern] $dummies]
    } else {
        olitile::name_check $command $name
    }
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters m $m
    dict set parameters dummies $dummies
    dict set parameters pattern $pattern
    dict set parameters name $name
    return $parameters
}

# Returns W and L as numbers. The text is read with scan, since expr would
# take 010 as octal.
proc olitile::device_check {command dev w l} {
    variable mosDevices
    if {![dict exists $mosDevices $dev]} {
        error "$command: -dev $dev is not a kit device ([join [dict keys $mosDevices] {, }])"
    }
    set sizes {}
    foreach option {w l} text [list $w $l] {
        if {![regexp {^[0-9]*\.?[0-9]+$} $text] || [scan $text %f] <= 0} {
            error "$command: -$option $text is not a positive length in um"
        }
        set value [scan $text %f]
        set minimum [dict get $mosDevices $dev ${option}min]
        if {$value < $minimum - 1e-9} {
            error "$command: -$option $text is below the kit's minimum of $minimum um for $dev"
        }
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            error "$command: -$option $text is off the 5 nm grid"
        }
        lappend sizes $value
    }

    # The body tap runs only below the row, so a wider finger would leave
    # diffusion more than 15 um from it (latch-up rules LU.2 and LU.3).
    if {[lindex $sizes 0] > 10} {
        error "$command: -w $w is over the 10 um finger limit"
    }
    if {[lindex $sizes 1] > 20} {
        error "$command: -l $l is over the 20 um limit"
    }
    return $sizes
}

proc olitile::name_check {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: -name $name is not a cell name"
    }
}

# Length as it appears in a cell name: 0.5 becomes 0p5.
proc olitile::size_tag {value} {
    string map {. p} [format %g $value]
}

# FINGERS
# Order of the active fingers: the pattern's four letters repeated, cut to 2M.

proc olitile::pair_sequence {pattern m} {
    string range [string repeat $pattern [expr {($m + 1) / 2}]] 0 [expr {2 * $m - 1}]
}

# Each finger as {role gate left right}. Fingers left of the row centre have
# their source on the left and the others on the right, so that the source and
# drain sides are mirrored about the centre as the fingers are.
proc olitile::pair_fingers {parameters} {
    dict with parameters {}
    set sequence [olitile::pair_sequence $pattern $m]
    set fingers {}
    for {set index 0} {$index < $dummies} {incr index} {
        lappend fingers {dummy B B B}
    }
    set position 0
    foreach device [split $sequence ""] {
        if {$position < $m} {
            lappend fingers [list $device G$device S$device D$device]
        } else {
            lappend fingers [list $device G$device D$device S$device]
        }
        incr position
    }
    for {set index 0} {$index < $dummies} {incr index} {
        lappend fingers {dummy B B B}
    }
    return $fingers
}

# NETLIST

proc olitile::pair_netlist {parameters} {
    dict with parameters {}
    set model sky130_fd_pr__$dev
    set size "W=[format %g $w] L=[format %g $l]"
    set lines [list ".subckt $name DA GA SA DB GB SB B"]
    set count [dict create A 0 B 0 dummy 0]
    foreach finger [olitile::pair_fingers $parameters] {
        lassign $finger role
        dict incr count $role
        if {$role eq "dummy"} {
            lappend lines "XD[dict get $count dummy] B B B B $model $size"
        } else {
            lappend lines "X$role[dict get $count $role] D$role G$role S$role B $model $size"
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# COMMAND

proc olitile::pair {args} {
    set parameters [olitile::pair_check $args]
    olitile::draw_cell [dict get $parameters name] {olitile::pair_draw $parameters}
    return [dict get $parameters name]
}

# LAYOUT
# Gate straps above the row, source and drain straps below it, body tap at the
# bottom. A pins on the left edge, B pins on the right.

proc olitile::pair_draw {parameters} {
    dict with parameters {}
    set drawn [olitile::row_draw $dev $w $l [olitile::pair_fingers $parameters] B {GA GB} {DA DB SA SB}]
    set index 1
    foreach net {DA GA SA DB GB SB} {
        olitile::row_track_pin $drawn $net $index [expr {[string index $net 1] eq "A" ? "left" : "right"}]
        incr index
    }
    olitile::row_tap_pin $drawn B $index
}

# FINGER ROW
# Draws the fingers {role gate left right} in one row with the diffusion from
# y = 0 to W. Every gate net of TOP gets a metal2 track above the row and every
# source or drain net of BOTTOM one below it. A terminal on the gate's own net
# (a diode) is joined to the gate on metal1 at the gate contact, and the body
# net goes down to the tap strip. Returns the outline, the track heights and
# the tap strip.

proc olitile::row_draw {dev w l fingers body top bottom} {
    variable mosDevices
    variable fingerRow
    set layers [dict get $mosDevices $dev]
    dict with fingerRow {}

    set halfL [expr {floor($l * 100 + 1e-9) / 200.0}]
    set islands [olitile::row_islands $l [llength $fingers]]
    set xmin 0.0
    set xmax [expr {[lindex $islands end 1] + $margin}]

    set trackY [dict create]
    set y [expr {$w + $topTrack}]
    foreach net $top {
        dict set trackY $net $y
        set y [expr {$y + $trackPitch}]
    }
    set ymax [expr {$y - $trackPitch + $trackHeight / 2}]
    set y [expr {-$bottomTrack}]
    foreach net $bottom {
        dict set trackY $net $y
        set y [expr {$y - $trackPitch}]
    }
    # The tap takes the place of one more track, so that a ring can bring out
    # the tap pin beside the last track on the same side.
    set tapY $y

    # pad of the gate contact, as y limits
    set padBottom [expr {$w + $padGap}]
    set padTop [expr {$padBottom + $contact}]

    foreach finger $fingers island $islands {
        lassign $finger role gate left right
        set x [lindex $island 0]
        set gateLeft [expr {$x + $sd}]
        set gateRight [expr {$gateLeft + $l}]
        set center [expr {$gateLeft + $halfL}]

        # island and channel
        olitile::paint [dict get $layers diff] $x 0 [expr {$gateRight + $sd}] $w
        olitile::paint poly $gateLeft [expr {-$endcap}] $gateRight [expr {$padBottom - 0.08}]
        olitile::paint [dict get $layers channel] $gateLeft 0 $gateRight $w

        # gate contact, with the metal1 contact stacked on it
        if {$l >= 0.27} {
            olitile::paint poly $gateLeft [expr {$padBottom - 0.08}] $gateRight [expr {$padTop + 0.08}]
        } else {
            olitile::paint poly [expr {$center - 0.135}] [expr {$padBottom - 0.08}] [expr {$center + 0.135}] [expr {$padTop + 0.08}]
        }
        olitile::paint locali [expr {$center - 0.085}] [expr {$padBottom - 0.1}] [expr {$center + 0.085}] [expr {$padTop + 0.1}]
        olitile::paint pc [expr {$center - 0.085}] $padBottom [expr {$center + 0.085}] $padTop
        olitile::paint viali [expr {$center - 0.085}] $padBottom [expr {$center + 0.085}] $padTop
        olitile::paint metal1 [expr {$center - 0.115}] [expr {$padBottom - 0.06}] [expr {$center + 0.115}] [expr {$padTop + 0.06}]
        if {$gate in $top} {
            olitile::row_strap $center [expr {$padBottom - 0.06}] [dict get $trackY $gate]
        }

        # source and drain contacts
        set tied 0
        foreach net [list $left $right] contactLeft [list [expr {$gateLeft - $contactGap - $contact}] [expr {$gateRight + $contactGap}]] {
            set middle [expr {$contactLeft + $contact / 2}]
            olitile::paint [dict get $layers contact] $contactLeft 0.06 [expr {$contactLeft + $contact}] [expr {$w - 0.06}]
            olitile::paint locali $contactLeft -0.02 [expr {$contactLeft + $contact}] [expr {$w + 0.02}]
            olitile::paint viali $contactLeft 0.06 [expr {$contactLeft + $contact}] [expr {$w - 0.06}]
            set stripTop $w
            if {$net eq $gate} {
                set stripTop [expr {$padTop + 0.06}]
                olitile::paint metal1 [expr {min($middle, $center)}] [expr {$padBottom - 0.06}] [expr {max($middle, $center)}] $stripTop
                set tied 1
            }
            if {$net eq $body} {
                set stripBottom [expr {$tapY - 0.145}]
            } elseif {$net in $bottom} {
                set stripBottom [dict get $trackY $net]
            } elseif {$net eq $gate} {
                set stripBottom 0
            } else {
                error "net $net of a $role finger has no strap"
            }
            olitile::paint metal1 [expr {$middle - 0.115}] [expr {min(0, $stripBottom)}] [expr {$middle + 0.115}] $stripTop
            if {$stripBottom < 0 && $net ne $body} {
                olitile::row_strap $middle 0 $stripBottom
            }
        }
        if {!$tied && !($gate in $top)} {
            error "gate $gate of a $role finger has no strap"
        }
    }

    # tracks
    dict for {net y} $trackY {
        set half [expr {$trackHeight / 2}]
        olitile::paint metal2 $xmin [expr {$y - $half}] $xmax [expr {$y + $half}]
    }

    # body tap
    olitile::paint [dict get $layers tap] [expr {$xmin + 0.2}] [expr {$tapY - 0.225}] [expr {$xmax - 0.2}] [expr {$tapY + 0.225}]
    olitile::paint locali [expr {$xmin + 0.27}] [expr {$tapY - 0.165}] [expr {$xmax - 0.27}] [expr {$tapY + 0.165}]
    olitile::paint [dict get $layers tapContact] [expr {$xmin + 0.35}] [expr {$tapY - 0.085}] [expr {$xmax - 0.35}] [expr {$tapY + 0.085}]
    olitile::paint viali [expr {$xmin + 0.35}] [expr {$tapY - 0.085}] [expr {$xmax - 0.35}] [expr {$tapY + 0.085}]
    olitile::paint metal1 $xmin [expr {$tapY - 0.145}] $xmax [expr {$tapY + 0.145}]
    set ymin [expr {$tapY - 0.225}]
    if {[dict get $layers well] ne ""} {
        set ymin [expr {$tapY - 0.425}]
        olitile::paint [dict get $layers well] $xmin $ymin $xmax [expr {$w + 0.2}]
    }
    return [dict create xmin $xmin xmax $xmax ymin $ymin ymax $ymax tracks $trackY \
        tap [list $xmin [expr {$tapY - 0.145}] $xmax [expr {$tapY + 0.145}]]]
}

# Left and right edge of the diffusion island of each finger.
proc olitile::row_islands {l count} {
    variable fingerRow
    dict with fingerRow {}
    set pitch [expr {$l + 2 * $sd + $gap}]
    set islands {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$margin + $index * $pitch}]
        lappend islands [list $x [expr {$x + $l + 2 * $sd}]]
    }
    return $islands
}

# Metal1 strap from y1 to a via1 on the metal2 track at y2.
proc olitile::row_strap {x y1 y2} {
    olitile::paint metal1 [expr {$x - 0.13}] [expr {$y2 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    olitile::paint metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    olitile::via via1 $x $y2 0.26
}

# PINS

proc olitile::row_track_pin {drawn net index side} {
    variable fingerRow
    set y [dict get $drawn tracks $net]
    set half [expr {[dict get $fingerRow trackHeight] / 2}]
    set length [dict get $fingerRow pinLength]
    if {$side eq "left"} {
        set x1 [dict get $drawn xmin]
        set x2 [expr {$x1 + $length}]
    } else {
        set x2 [dict get $drawn xmax]
        set x1 [expr {$x2 - $length}]
    }
    olitile::pin $net $index metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc olitile::row_tap_pin {drawn net index} {
    variable fingerRow
    lassign [dict get $drawn tap] x1 y1 x2 y2
    olitile::pin $net $index metal1 $x1 $y1 [expr {$x1 + [dict get $fingerRow pinLength]}] $y2
}
