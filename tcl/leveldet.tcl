namespace eval olitile {
    # The one characterised setting. The hysteresis comes from the three
    # sense junctions that OUT switches in, so it has no size of its own.
    variable leveldetTrips {1.2}
    variable leveldetHysteresis {0.1}
}

# PARAMETERS

proc olitile::leveldet_defaults {} {
    return {trip 1.2 hyst 0.1 name ""}
}

proc olitile::leveldet_check {arguments} {
    variable leveldetTrips
    variable leveldetHysteresis
    set command olitile::leveldet
    set parameters [olitile::options $command [olitile::leveldet_defaults] $arguments]
    dict with parameters {}

    if {![olitile::leveldet_setting $trip $leveldetTrips]} {
        error "$command: -trip $trip is not a characterised trip ([join $leveldetTrips {, }] V)"
    }
    if {![olitile::leveldet_setting $hyst $leveldetHysteresis]} {
        error "$command: -hyst $hyst is not a characterised hysteresis ([join $leveldetHysteresis {, }] V)"
    }
    if {$name eq ""} {
        set name leveldet
    } else {
        olitile::name_check $command $name
    }
    dict set parameters name $name
    dict set parameters pair ${name}_pair
    return $parameters
}

proc olitile::leveldet_setting {value settings} {
    if {![regexp {^[0-9]*\.?[0-9]+$} $value]} {
        return 0
    }
    foreach setting $settings {
        if {abs([scan $value %f] - $setting) < 1e-9} {
            return 1
        }
    }
    return 0
}

# DEVICES
# Each group is {name model w l series parallel drain gate source body}. A
# group of S in series and P in parallel is P strings of S fingers with a
# common gate; LVS sees each finger. The bias reference is drawn flat, its
# groups named ref_*.

proc olitile::leveldet_groups {parameters} {
    set groups {}

    # LIMITERS
    lappend groups {ls pfet_01v8_lvt 1 20 1 3 ts PB VDD VDD}
    lappend groups {lr pfet_01v8_lvt 1 20 1 3 tr PB VDD VDD}

    # SENSE STACK
    lappend groups {st nfet_01v8 5 4 1 1 ts VDD s1 VSS}
    lappend groups {sd nfet_01v8 1.6 0.5 1 1 s1 s1 es VSS}

    # HYSTERESIS
    # hs is a PMOS in its own n-well on es, driven by OUTB, so that its gate
    # charge moves es with each output edge the way the edge goes. A switch
    # whose kick works against the edge makes the output oscillate near the
    # falling trip at -10 C (detector study, section Fourth study).
    lappend groups {hs pfet_01v8_lvt 1 0.5 1 1 eh OUTB es es}

    # REFERENCE STACK
    lappend groups {rt nfet_01v8 5 4 1 1 tr VDD r1 VSS}
    lappend groups {rd1 nfet_01v8_lvt 20 0.5 1 1 r1 r1 r2 VSS}
    lappend groups {rd2 nfet_01v8_lvt 20 0.5 1 1 r2 r2 r3 VSS}
    lappend groups {rd3 nfet_01v8_lvt 20 0.5 1 1 r3 r3 er VSS}

    # PULL-DOWNS
    lappend groups {pbr pfet_01v8 2 1 1 1 PBR PBR VDD VDD}
    lappend groups {nbr nfet_01v8 1 4 2 1 PBR NB VSS VSS}
    lappend groups {pdr pfet_01v8 8 0.5 1 1 VSS PBR r1 VDD}
    lappend groups {pds pfet_01v8 0.42 4 1 1 VSS PBR s1 VDD}

    # COMPARATOR
    lappend groups {mt nfet_01v8 1 4 1 2 tail NB VSS VSS}
    lappend groups {pa pfet_01v8_lvt 0.84 16 2 1 da da VDD VDD}
    lappend groups {pw pfet_01v8_lvt 0.84 16 2 1 w da VDD VDD}
    lappend groups {pb pfet_01v8_lvt 0.84 16 2 1 db db VDD VDD}
    lappend groups {pc pfet_01v8_lvt 0.84 16 2 1 nc db VDD VDD}
    lappend groups {nc nfet_01v8 1 4 1 1 nc nc VSS VSS}
    lappend groups {nw nfet_01v8 1 4 1 1 w nc VSS VSS}

    # FAIL-SAFE
    lappend groups {ne nfet_01v8 1 16 2 1 w NB VSS VSS}
    lappend groups {sk nfet_01v8_lvt 0.42 4 1 1 w VSS VSS VSS}

    # OUTPUT
    lappend groups {hd pfet_01v8_lvt 1 20 1 1 OUTB PB VDD VDD}
    lappend groups {i1n nfet_01v8 1 1 1 1 OUTB w o1n VSS}
    lappend groups {i1t nfet_01v8 4 4 1 1 o1n nbd VSS VSS}

    # dl and the gate of i1t hold OUTB for a few microseconds after NB rises,
    # because the reference's start-up pulse lifts NB before the pair has
    # pulled w down after a fast ramp.
    lappend groups {dl nfet_01v8 0.42 10 1 1 nbd VDD NB VSS}
    lappend groups {i2s pfet_01v8_lvt 1 20 1 3 o2p PB VDD VDD}
    lappend groups {i2p pfet_01v8 1 1 1 1 OUT OUTB o2p VDD}
    lappend groups {i2n nfet_01v8 1 1 1 1 OUT OUTB VSS VSS}

    # LOAD SWITCH
    # gp and gn drive the switch gate SG from OUT, so that it sits at a rail
    # whatever OUTB does before OUT moves. The switch carries about 400 nA at
    # VDD 0.80 V at sf -10 C, so a 100 nA load does not brown out while OUT
    # is still high after a step down. gp is lvt so that SG follows VDD
    # below 0.5 V at 85 C against gn's leakage, which holds an ordinary
    # pfet's drain low enough to turn the switch on.
    lappend groups {gp pfet_01v8_lvt 0.42 4 1 1 SG OUT VDD VDD}
    lappend groups {gn nfet_01v8 0.42 4 1 1 SG OUT VSS VSS}
    lappend groups {sw pfet_01v8 2 0.25 1 20 VLOAD SG VDD VDD}

    # REFERENCE MIRROR
    lappend groups {ref_p1 pfet_01v8_lvt 1 20 1 1 PB PB VDD VDD}
    lappend groups {ref_p2 pfet_01v8_lvt 1 20 4 1 NB PB VDD VDD}
    lappend groups {ref_p3 pfet_01v8_lvt 1 20 2 1 G PB VDD VDD}

    # REFERENCE PAIR
    lappend groups {ref_m1 nfet_01v8 1 4 4 1 NB NB VSS VSS}
    lappend groups {ref_mc nfet_01v8_lvt 4 2 1 1 PB G D2 VSS}
    lappend groups {ref_m2 nfet_01v8 1 4 1 16 D2 NB X VSS}

    # SELF-CASCODE RESISTOR
    lappend groups {ref_m3 nfet_01v8_lvt 0.42 20 7 1 G G X VSS}
    lappend groups {ref_m4 nfet_01v8_lvt 0.42 20 14 1 X G VSS VSS}

    # START-UP
    # ref_sd is an accumulation capacitor: its body is its own n-well on Q.
    lappend groups {ref_sa nfet_01v8 1 4 1 1 Q NB X VSS}
    lappend groups {ref_sb nfet_01v8 0.42 4 1 1 PB Q VSS VSS}
    lappend groups {ref_sd pfet_01v8 4 4 1 1 Q VDD Q Q}
    return $groups
}

# The comparator pair ma and mb, {model w l da ga db gb tail body}.
proc olitile::leveldet_pair {parameters} {
    return {nfet_01v8 4 4 da r1 db s1 tail VSS}
}

proc olitile::leveldet_pair_parameters {parameters} {
    lassign [olitile::leveldet_pair $parameters] model w l
    olitile::pair_check [list -dev $model -w $w -l $l -m 1 -pattern ABAB -dummies 0 -name [dict get $parameters pair]]
}

# Junctions and capacitors, each {name model terminals size}. A capacitor's
# terminals are its top and bottom plate.
proc olitile::leveldet_parts {parameters} {
    return {
        {qs sky130_fd_pr__pnp_05v5_W0p68L0p68 {VSS VSS es} {}}
        {qh1 sky130_fd_pr__pnp_05v5_W0p68L0p68 {VSS VSS eh} {}}
        {qh2 sky130_fd_pr__pnp_05v5_W0p68L0p68 {VSS VSS eh} {}}
        {qh3 sky130_fd_pr__pnp_05v5_W0p68L0p68 {VSS VSS eh} {}}
        {qr sky130_fd_pr__pnp_05v5_W3p40L3p40 {VSS VSS er} {}}
        {cs sky130_fd_pr__cap_mim_m3_1 {s1 VSS} {W=2.2 L=2.2}}
        {co sky130_fd_pr__cap_mim_m3_1 {OUT VSS} {W=5 L=5}}
        {cb sky130_fd_pr__cap_mim_m3_1 {VDD OUTB} {W=5 L=5}}
    }
}

# Fingers of one group as {name drain gate source body}. A finger is named
# after its string or its place in the string, and the inner nodes of a
# string after the group.
proc olitile::leveldet_fingers {group} {
    lassign $group name model w l series parallel drain gate source body
    set join [expr {[string is digit [string index $name end]] ? "_" : ""}]
    set fingers {}
    for {set string 1} {$string <= $parallel} {incr string} {
        set stem [expr {$parallel > 1 && $series > 1 ? "${name}_$string" : $name}]
        set top $drain
        for {set position 1} {$position <= $series} {incr position} {
            set bottom [expr {$position == $series ? $source : "${stem}_$position"}]
            if {$series > 1 && $parallel > 1} {
                set finger ${stem}_$position
            } elseif {$series > 1} {
                set finger $name$join$position
            } elseif {$parallel > 1} {
                set finger $name$join$string
            } else {
                set finger $name
            }
            lappend fingers [list $finger $top $gate $bottom $body]
            set top $bottom
        }
    }
    return $fingers
}

# NETLIST
# The comparator pair is the pair generator's own cell, so its subcircuit
# comes first and the detector places it.

proc olitile::leveldet_netlist {parameters} {
    set name [dict get $parameters name]
    set pair [olitile::leveldet_pair_parameters $parameters]
    lassign [olitile::leveldet_pair $parameters] - - - da ga db gb tail body
    set lines [list [string trimright [olitile::pair_netlist $pair]] ""]
    lappend lines ".subckt $name VDD VSS OUT OUTB VLOAD"
    lappend lines "Xpair $da $ga $tail $db $gb $tail $body [dict get $pair name]"
    foreach group [olitile::leveldet_groups $parameters] {
        lassign $group - model w l
        foreach finger [olitile::leveldet_fingers $group] {
            lassign $finger finger drain gate source body
            lappend lines "X$finger $drain $gate $source $body sky130_fd_pr__$model W=[format %g $w] L=[format %g $l]"
        }
    }
    foreach part [olitile::leveldet_parts $parameters] {
        lassign $part part model terminals size
        lappend lines [string trimright "X$part [join $terminals] $model $size"]
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# COMMAND
# The pair is drawn and saved first, so a failure after it removes its file
# as well as the cells.

proc olitile::leveldet {args} {
    variable build
    set parameters [olitile::leveldet_check $args]
    set pair [olitile::leveldet_pair_parameters $parameters]
    set pairName [dict get $pair name]
    set cells [magic::cellname list allcells]
    set shown [magic::cellname list window]
    if {[catch {
        olitile::draw_cell $pairName {olitile::pair_draw $pair}
        olitile::leaf_forget $pairName
        olitile::draw_cell [dict get $parameters name] {olitile::leveldet_draw $parameters}
    } message options]} {
        file delete [file join $build mag $pairName.mag]
        olitile::cells_restore $pairName $cells $shown
        return -options $options $message
    }
    return [dict get $parameters name]
}

proc olitile::leaf_forget {cell} {
    variable leaves
    dict unset leaves $cell
}

# LAYOUT
# Bands are stacked above a band of port wires. A row band holds finger
# strings in segments of one body each, a cell band one generated cell, and
# the sense band the PNP leaf and the capacitors, whose plates reach their
# spines on metal4. Each band carries its own metal2 tracks, and a net that
# leaves its band runs on a metal3 spine over the rows. The spines of
# leftSpines take the first slots in that order, so that s1 and r1 lie between
# the emitters and VSS. Those of rightSpines stand at the east end of their
# nets, well away from s1, r1 and w, since coupling from the output back onto
# the stack nodes slows the answer at -10 C. The port tracks run from south
# to north in the order of portTracks, which keeps OUT between OUTB and
# VLOAD: VLOAD coupled onto OUTB closes a loop through the output stages and
# the switch, which rings while OUT passes mid-rail.

namespace eval olitile {
    variable detectorLayout [dict create \
        inner 0.3 flavourGap 1.0 segmentGap 1.5 bandGap 0.8 ring 2.0 clearance 1.0 \
        spinePitch 0.8 spineWidth 0.4 spineStart 0.6 trackEnd 0.3 trackSpacing 0.4 \
        portPitch 0.8 capClearance 1.8 capGap 1.4 capRaise 1.8 cellGap 2.0 \
        leftSpines {VDD eh es s1 VSS r1 er} rightSpines {OUT OUTB} portTracks {VDD OUTB OUT VLOAD}]
}

# Strings of one group as they are drawn, each as {role dev w l gate nodes
# fingers ?joined?}. NODES runs from left to right and FLIP turns the island
# round. A string marked joined shares its first contact with the last one
# of the string before it.

proc olitile::leveldet_group {parameters name} {
    foreach group [olitile::leveldet_groups $parameters] {
        if {[lindex $group 0] eq $name} {
            return $group
        }
    }
    error "no device group $name"
}

# Fingers FIRST to LAST of string INDEX of a group, on one island.
proc olitile::leveldet_segment {parameters name index first last {flip 0}} {
    set group [olitile::leveldet_group $parameters $name]
    lassign $group - model w l series parallel - gate
    if {$index < 1 || $index > $parallel || $first < 1 || $last > $series || $first > $last} {
        error "group $name has no fingers $first to $last in string $index"
    }
    set start [expr {($index - 1) * $series}]
    set nodes {}
    set fingers {}
    foreach finger [lrange [olitile::leveldet_fingers $group] [expr {$start + $first - 1}] [expr {$start + $last - 1}]] {
        lassign $finger finger drain - source
        if {[llength $nodes] == 0} {
            lappend nodes $drain
        }
        lappend nodes $source
        lappend fingers $finger
    }
    if {$flip} {
        set nodes [lreverse $nodes]
    }
    list $name$index $model $w $l $gate $nodes $fingers
}

proc olitile::leveldet_string {parameters name index {flip 0}} {
    set series [lindex [olitile::leveldet_group $parameters $name] 4]
    olitile::leveldet_segment $parameters $name $index 1 $series $flip
}

# Every string of a group, turned round in turn so that neighbours face each
# other.
proc olitile::leveldet_strings {parameters name {start 0}} {
    set parallel [lindex [olitile::leveldet_group $parameters $name] 5]
    set strings {}
    for {set index 1} {$index <= $parallel} {incr index} {
        lappend strings [olitile::leveldet_string $parameters $name $index [expr {($index + $start) % 2 == 0}]]
    }
    return $strings
}

# FLOOR PLAN
# Bands from the bottom, each row as {row name {body strings} ...}.

proc olitile::leveldet_bands {parameters} {
    set p $parameters
    set bands {}

    # PNPS AND CAPACITORS
    # co comes last, because its top plate leaves to the right for the OUT
    # spine and would cross the riser of any capacitor beyond it.
    lappend bands [list sense detpnp {ES es EH1 eh EH2 eh EH3 eh ER er VSS VSS} {cs cb co}]

    # HYSTERESIS SWITCH
    # A band of its own, because its n-well is on es, whose spine stays at
    # the west end with the PNPs.
    lappend bands [list row hysteresis [list es [list [olitile::leveldet_string $p hs 1]]]]

    # COMPARATOR PAIR
    # The pair generator draws ma and mb. The mirrors stay with the tiler,
    # because the mirror generator adds two dummies the netlist lacks and
    # takes one finger as its diode, where NB and the loads use strings.
    lassign [olitile::leveldet_pair $p] - - - da ga db gb tail body
    lappend bands [list cell [dict get $p pair] [list DA $da GA $ga SA $tail DB $db GB $gb SB $tail B $body]]

    # STACK TOPS, TAIL AND NB COPIES
    # st and rt side by side at the west end, the 16 units of ref_m2 in one
    # run, and the devices on w, OUTB and OUT at the east end.
    set stacks [list [olitile::leveldet_string $p st 1] [olitile::leveldet_string $p rt 1 1]]
    lappend stacks {*}[olitile::leveldet_strings $p mt] {*}[olitile::leveldet_strings $p ref_m2]
    foreach name {ref_sa ref_sb nbr ref_mc} {
        lappend stacks [olitile::leveldet_string $p $name 1]
    }
    foreach {name flip} {ne 1 nw 0 i1n 0 i1t 1 dl 0 i2n 0} {
        lappend stacks [olitile::leveldet_string $p $name 1 $flip]
    }
    lappend bands [list row stacks [list VSS $stacks] \
        [list Q [list [olitile::leveldet_string $p ref_sd 1]]]]

    # DIODES
    # Only diodes and tied gates, so the band has no gate track and the tap of
    # the band above stays within 15 um of the top of rd1 to rd3.
    # rd1 to rd3 share their inner contacts, because the junctions of r2 and
    # r3 slow the reference stack after a step of VDD.
    set diodes {}
    foreach {name joined} {sd "" rd1 "" rd2 joined rd3 joined ref_m1 "" ref_m3 "" sk "" nc ""} {
        lappend diodes [concat [olitile::leveldet_string $p $name 1] [list $joined]]
    }
    lappend bands [list row diodes [list VSS $diodes]]

    # SELF-CASCODE RESISTOR
    lappend bands [list row resistor [list VSS [list [olitile::leveldet_segment $p ref_m4 1 1 7] \
        [olitile::leveldet_string $p gn 1]]]]
    lappend bands [list row resistor [list VSS [list [olitile::leveldet_segment $p ref_m4 1 8 14 1]]]]

    # LOADS AND PULL-DOWNS
    # pds and pdr at the west end over their stacks, pw at the east end
    # beside the devices of w.
    set loads {}
    foreach {name flip} {pds 1 pdr 0 pbr 0 pb 0 pc 1 pa 0 pw 1} {
        lappend loads [olitile::leveldet_string $p $name 1 $flip]
    }
    lappend bands [list row loads [list VDD $loads]]

    # PB MIRROR
    # The second inverter, the switch driver and the switch sit here, east
    # of hd, so that OUT, OUTB, SG and VLOAD stay out of the load band.
    set mirror {}
    foreach {name flip} {ref_p2 0 ref_p1 0 ref_p3 0 hd 1 i2p 0 gp 0} {
        lappend mirror [olitile::leveldet_string $p $name 1 $flip]
    }
    lappend mirror {*}[olitile::leveldet_strings $p sw]
    lappend bands [list row mirror [list VDD $mirror]]

    # LIMITERS
    # ls and lr interleaved, so that the stack currents track.
    set limits {}
    foreach {name index} {ls 1 lr 1 lr 2 ls 2 ls 3 lr 3} {
        lappend limits [olitile::leveldet_string $p $name $index]
    }
    lappend limits {*}[olitile::leveldet_strings $p i2s 1]
    lappend bands [list row limits [list VDD $limits]]
    return $bands
}
# FINGER STRINGS
# One diffusion island a string, a gate for each finger in series and a contact
# at each end only. Gates that no contact of their own island ties get a metal2
# track above the row, and every other end contact a track below it, except
# where it is the body net and goes down to the tap. Positions are relative to
# the row's origin at the left end of the row and the foot of the diffusion.

proc olitile::strings_plan {strings body} {
    variable mosDevices
    variable fingerRow
    variable detectorLayout
    set sd [dict get $fingerRow sd]
    set gap [dict get $fingerRow gap]
    set inner [dict get $detectorLayout inner]

    set x [dict get $fingerRow margin]
    set previous ""
    set well ""
    set wmax 0.0
    set islands {}
    foreach string $strings {
        lassign $string role dev w l gate nodes - joined
        if {![dict exists $mosDevices $dev]} {
            error "string $role: $dev is not a kit device"
        }
        set series [expr {[llength $nodes] - 1}]
        if {$series < 1} {
            error "string $role has no finger"
        }
        set shared 0
        if {$joined eq "joined"} {
            if {[llength $islands] == 0} {
                error "string $role cannot share its end with the string before it"
            }
            set last [lindex $islands end]
            lassign [dict get $last string] - lastDev lastW - - lastNodes
            if {$lastDev ne $dev || $lastW != $w || [lindex $lastNodes end] ne [lindex $nodes 0]} {
                error "string $role cannot share its end with the string before it"
            }
            dict set last sharedRight 1
            lset islands end $last
            set x [expr {$x - $sd}]
            set shared 1
        } elseif {$previous eq ""} {
            set well [dict get $mosDevices $dev well]
        } elseif {[dict get $mosDevices $dev well] ne $well} {
            error "string $role is not of its row's polarity"
        } else {
            set x [expr {$x + ($dev eq $previous ? $gap : [dict get $detectorLayout flavourGap])}]
        }
        set width [expr {2 * $sd + $series * $l + ($series - 1) * $inner}]
        lappend islands [dict create x $x width $width string $string sharedLeft $shared sharedRight 0]
        set x [expr {$x + $width}]
        set previous $dev
        set wmax [expr {max($wmax, $w)}]
    }
    set xmax [expr {$x + [dict get $fingerRow margin]}]

    set top {}
    foreach island $islands {
        lassign [dict get $island string] - - - - gate nodes
        if {$gate ni [list [lindex $nodes 0] [lindex $nodes end]] && $gate ni $top} {
            lappend top $gate
        }
    }
    set points {}
    foreach island $islands {
        lassign [dict get $island string] - - - l gate nodes
        set x [dict get $island x]
        if {$gate in $top} {
            for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
                lappend points [list $gate [expr {$x + $sd + $k * ($l + $inner) + $l / 2.0}] top]
            }
        }
        foreach net [list [lindex $nodes 0] [lindex $nodes end]] \
            middle [list [expr {$x + 0.145}] [expr {$x + [dict get $island width] - 0.145}]] \
            shared [list [dict get $island sharedLeft] [dict get $island sharedRight]] {
            if {$shared || $net eq $body || ($net eq $gate && $gate in $top)} continue
            lappend points [list $net $middle bottom]
        }
    }
    return [dict create islands $islands points $points body $body well $well wmax $wmax xmax $xmax]
}

# Paints a planned row with its origin at (X0, Y0). TOPY and BOTTOMY give the
# height of each net's track, TAPY the middle of the tap strip. The tracks
# themselves are left to the caller.

proc olitile::strings_paint {plan x0 y0 topY bottomY tapY} {
    variable mosDevices
    variable fingerRow
    variable detectorLayout
    dict with fingerRow {}
    set inner [dict get $detectorLayout inner]
    set body [dict get $plan body]

    foreach island [dict get $plan islands] {
        lassign [dict get $island string] role dev w l gate nodes
        set layers [dict get $mosDevices $dev]
        set x [expr {$x0 + [dict get $island x]}]
        set right [expr {$x + [dict get $island width]}]
        set series [expr {[llength $nodes] - 1}]
        set padBottom [expr {$y0 + $w + $padGap}]
        set padTop [expr {$padBottom + $contact}]

        # island, channels and gate contacts
        olitile::paint [dict get $layers diff] $x $y0 $right [expr {$y0 + $w}]
        set centers {}
        for {set k 0} {$k < $series} {incr k} {
            set gateLeft [expr {$x + $sd + $k * ($l + $inner)}]
            set gateRight [expr {$gateLeft + $l}]
            set center [expr {$gateLeft + $l / 2.0}]
            lappend centers $center
            olitile::paint poly $gateLeft [expr {$y0 - $endcap}] $gateRight [expr {$padBottom - 0.08}]
            olitile::paint [dict get $layers channel] $gateLeft $y0 $gateRight [expr {$y0 + $w}]
            if {$l >= 0.27} {
                olitile::paint poly $gateLeft [expr {$padBottom - 0.08}] $gateRight [expr {$padTop + 0.08}]
            } else {
                olitile::paint poly [expr {$center - 0.135}] [expr {$padBottom - 0.08}] [expr {$center + 0.135}] [expr {$padTop + 0.08}]
            }
            olitile::paint locali [expr {$center - 0.085}] [expr {$padBottom - 0.1}] [expr {$center + 0.085}] [expr {$padTop + 0.1}]
            olitile::paint pc [expr {$center - 0.085}] $padBottom [expr {$center + 0.085}] $padTop
            olitile::paint viali [expr {$center - 0.085}] $padBottom [expr {$center + 0.085}] $padTop
            olitile::paint metal1 [expr {$center - 0.115}] [expr {$padBottom - 0.06}] [expr {$center + 0.115}] [expr {$padTop + 0.06}]
            if {[dict exists $topY $gate]} {
                olitile::row_strap $center [expr {$padBottom - 0.06}] [dict get $topY $gate]
            }
        }
        olitile::paint metal1 [expr {[lindex $centers 0] - 0.115}] [expr {$padBottom - 0.06}] \
            [expr {[lindex $centers end] + 0.115}] [expr {$padTop + 0.06}]

        # end contacts
        foreach net [list [lindex $nodes 0] [lindex $nodes end]] \
            contactLeft [list [expr {$x + 0.06}] [expr {$right - 0.06 - $contact}]] \
            nearest [list [lindex $centers 0] [lindex $centers end]] \
            shared [list [dict get $island sharedLeft] [dict get $island sharedRight]] {
            set middle [expr {$contactLeft + $contact / 2}]
            olitile::paint [dict get $layers contact] $contactLeft [expr {$y0 + 0.06}] [expr {$contactLeft + $contact}] [expr {$y0 + $w - 0.06}]
            olitile::paint locali $contactLeft [expr {$y0 - 0.02}] [expr {$contactLeft + $contact}] [expr {$y0 + $w + 0.02}]
            olitile::paint viali $contactLeft [expr {$y0 + 0.06}] [expr {$contactLeft + $contact}] [expr {$y0 + $w - 0.06}]
            set stripTop [expr {$y0 + $w}]
            if {$net eq $gate} {
                set stripTop [expr {$padTop + 0.06}]
                olitile::paint metal1 [expr {min($middle, $nearest)}] [expr {$padBottom - 0.06}] [expr {max($middle, $nearest)}] $stripTop
            }
            if {$net eq $body} {
                set stripBottom [expr {$tapY - 0.145}]
            } elseif {$shared} {
                set stripBottom $y0
            } elseif {[dict exists $bottomY $net]} {
                set stripBottom [dict get $bottomY $net]
            } elseif {$net eq $gate} {
                set stripBottom $y0
            } else {
                error "net $net of string $role has no track"
            }
            olitile::paint metal1 [expr {$middle - 0.115}] [expr {min($y0, $stripBottom)}] [expr {$middle + 0.115}] $stripTop
            if {$stripBottom < $y0 && $net ne $body} {
                olitile::row_strap $middle $y0 $stripBottom
            }
        }
    }

    # body tap
    set layers [dict get $mosDevices [lindex [dict get [lindex [dict get $plan islands] 0] string] 1]]
    set xmax [expr {$x0 + [dict get $plan xmax]}]
    olitile::paint [dict get $layers tap] [expr {$x0 + 0.2}] [expr {$tapY - 0.225}] [expr {$xmax - 0.2}] [expr {$tapY + 0.225}]
    olitile::paint locali [expr {$x0 + 0.27}] [expr {$tapY - 0.165}] [expr {$xmax - 0.27}] [expr {$tapY + 0.165}]
    olitile::paint [dict get $layers tapContact] [expr {$x0 + 0.35}] [expr {$tapY - 0.085}] [expr {$xmax - 0.35}] [expr {$tapY + 0.085}]
    olitile::paint viali [expr {$x0 + 0.35}] [expr {$tapY - 0.085}] [expr {$xmax - 0.35}] [expr {$tapY + 0.085}]
    olitile::paint metal1 $x0 [expr {$tapY - 0.145}] $xmax [expr {$tapY + 0.145}]
    if {[dict get $layers well] ne ""} {
        olitile::paint [dict get $layers well] $x0 [expr {$tapY - 0.425}] $xmax [expr {$y0 + [dict get $plan wmax] + 0.2}]
    }
}

# Heights of a planned row's tracks and tap, relative to the foot of the
# diffusion, for the given numbers of top and bottom tracks.
proc olitile::strings_heights {plan topCount bottomCount} {
    variable fingerRow
    dict with fingerRow {}
    set wmax [dict get $plan wmax]
    set lowest [expr {-$bottomTrack - (max($bottomCount, 1) - 1) * $trackPitch}]
    set tapY [expr {$lowest - $tapGap - 0.145}]
    set below [expr {$tapY - ([dict get $plan well] eq "" ? 0.225 : 0.425)}]
    if {$topCount > 0} {
        set above [expr {$wmax + $topTrack + ($topCount - 1) * $trackPitch + $trackHeight / 2}]
    } else {
        set above [expr {$wmax + $padGap + $contact + 0.1}]
    }
    dict create tapY $tapY below $below above $above
}

# TRACK PACKING
# Left-edge packing of one side's intervals {net left right} into tracks.
# Returns the track index of each net and the number of tracks.

proc olitile::pack_tracks {intervals spacing} {
    set ends {}
    set slots [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net left right
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + $spacing > $left - 1e-9} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $slot $right
        }
        dict set slots $net $slot
    }
    list $slots [llength $ends]
}

# DETECTOR LAYOUT
# The plan fixes every x first, so that each net's spine can sit near the
# middle of its connections, then packs the tracks of each band and stacks
# the bands from the port band up.

proc olitile::leveldet_plan {parameters} {
    variable fingerRow
    variable detectorLayout
    dict with detectorLayout {}
    set x0 [expr {$ring + $clearance}]
    set ports {VDD VSS OUT OUTB VLOAD}

    # Every port but VSS, which leaves through the ring, has one port track.
    set tracked [lsort [lsearch -all -inline -not -exact $ports VSS]]
    if {[lsort $portTracks] ne $tracked} {
        error "olitile::leveldet: the port tracks are $portTracks, the ports other than VSS are $tracked"
    }

    # BANDS
    # Points are {net x side} with x in the cell, taps {net x1 x2 ?y?}, and
    # every y is relative to the band's foot: the foot of the diffusion, or
    # the bottom of the leaf.
    set bands {}
    set drawn {}
    set pulled {}
    set window {}
    set own {}
    foreach entry [olitile::leveldet_bands $parameters] {
        set band [dict create kind [lindex $entry 0] name [lindex $entry 1] points {} taps {} fixed {}]
        switch -- [dict get $band kind] {
            row {
                set x $x0
                set segments {}
                set wmax 0.0
                set well ""
                foreach segment [lrange $entry 2 end] {
                    lassign $segment body strings
                    set plan [olitile::strings_plan $strings $body]
                    foreach string $strings {
                        lappend drawn {*}[lindex $string 6]
                    }
                    lappend segments [list $x $plan]
                    foreach point [dict get $plan points] {
                        dict lappend band points [lreplace $point 1 1 [expr {$x + [lindex $point 1]}]]
                    }
                    set right [expr {$x + [dict get $plan xmax]}]
                    dict lappend band taps [list $body $x $right]
                    if {$x > $x0} {
                        lappend own [list $body $x $right]
                    }
                    set wmax [expr {max($wmax, [dict get $plan wmax])}]
                    if {[dict get $plan well] ne ""} {
                        set well [dict get $plan well]
                    }
                    set x [expr {$right + $segmentGap}]
                }
                dict set band segments $segments
                dict set band shape [dict create wmax $wmax well $well]
                dict set band topBase $wmax
                dict set band right [expr {$x - $segmentGap}]
            }
            cell {
                lassign $entry - cell pinNets
                set leaf [olitile::leaf $cell]
                lassign [dict get $leaf box] left bottom right top
                dict set band cell $cell
                dict set band origin [list [expr {$x0 - $left}] [expr {-$bottom}]]
                dict set band height [expr {$top - $bottom}]
                dict set band topBase [expr {$top - $bottom}]
                dict for {pin net} $pinNets {
                    lassign [dict get $leaf pins $pin box] x1 y1 x2 y2
                    set y [expr {($y1 + $y2) / 2 - $bottom}]
                    set x1 [expr {$x0 + $x1 - $left}]
                    set x2 [expr {$x0 + $x2 - $left}]
                    if {[dict get $leaf pins $pin layer] eq "metal1"} {
                        dict lappend band taps [list $net $x1 $x2 $y]
                    } else {
                        dict lappend band fixed [list $net $y $x1 $x2 [expr {($y2 - $y1) / 2}]]
                    }
                }
                dict set band right [expr {$x0 + $right - $left}]
            }
            sense {
                lassign $entry - pnpCell pnpNets order
                set pnp [olitile::leaf $pnpCell]
                lassign [dict get $pnp box] pnpLeft pnpBottom pnpRight pnpTop
                dict set band pnpCell $pnpCell
                dict set band pnpOrigin [list [expr {$x0 - $pnpLeft}] [expr {-$pnpBottom}]]
                dict set band topBase [expr {$pnpTop - $pnpBottom}]
                dict for {pin net} $pnpNets {
                    lassign [dict get $pnp pins $pin box] x1 y1 x2 y2
                    if {"top" in [dict get $pnp pins $pin sides]} {
                        dict lappend band points [list $net [expr {$x0 - $pnpLeft + ($x1 + $x2) / 2}] top]
                    } else {
                        dict lappend band taps [list $net [expr {$x0 - $pnpLeft + $x1}] [expr {$x0 - $pnpLeft + $x2}] [expr {($y1 + $y2) / 2 - $pnpBottom}]]
                    }
                    lappend pulled $net
                }

                set x [expr {$x0 + $pnpRight - $pnpLeft + $capClearance + 0.14}]
                set capacitors {}
                set parts [olitile::leveldet_parts $parameters]
                foreach name $order {
                    set part [lsearch -inline -index 0 $parts $name]
                    lassign $part part model terminals size
                    if {![string match *cap_mim* $model]} {
                        error "olitile::leveldet: $name is not a capacitor"
                    }
                    if {![regexp {W=([0-9.]+)\s+L=([0-9.]+)} $size -> width length]} {
                        error "olitile::leveldet: capacitor $part has no W and L"
                    }
                    lappend capacitors [list $part {*}$terminals $width $length $x]
                    foreach net $terminals {
                        if {$net ni $rightSpines} {
                            lappend pulled $net
                        }
                    }
                    set x [expr {$x + $width + 0.28 + $capGap}]
                }
                set count [llength [lsearch -all -glob -index 1 $parts *cap_mim*]]
                if {[llength $capacitors] != $count} {
                    error "olitile::leveldet: the sense band places [llength $capacitors] of $count capacitors"
                }
                foreach capacitor [lrange $capacitors 0 end-1] {
                    if {[lindex $capacitor 1] in $rightSpines} {
                        error "olitile::leveldet: capacitor [lindex $capacitor 0] leaves to the right and must come last"
                    }
                }
                set capacitorRight [expr {$x - $capGap - 0.14}]
                set window [list [expr {$x0 + $pnpRight - $pnpLeft + 0.14}] [expr {$capacitorRight + $capClearance}]]
                dict set band capacitors $capacitors
                dict set band right $capacitorRight
            }
        }
        lappend bands $band
    }

    # Every finger of the netlist is drawn exactly once.
    set expected {}
    foreach group [olitile::leveldet_groups $parameters] {
        foreach finger [olitile::leveldet_fingers $group] {
            lappend expected [lindex $finger 0]
        }
    }
    if {[lsort $drawn] ne [lsort $expected]} {
        error "olitile::leveldet: the bands draw [llength $drawn] fingers, the netlist has [llength $expected]"
    }

    # SPINES
    # A net gets a spine when it is a port, reaches the PNPs or capacitors, or
    # has tracks in more than one band or on both sides of one. Spines of the
    # sense band's parts stay left of the capacitors, except those of
    # rightSpines, which stay right of them, and none crosses them.
    # The body of a segment other than a row's first gets its spine over its
    # own tap, which no other tap strip may reach.
    set places [dict create]
    set xs [dict create]
    set index 0
    foreach band $bands {
        foreach point [dict get $band points] {
            lassign $point net x side
            dict lappend places $net "$index $side"
            dict lappend xs $net $x
        }
        foreach tap [dict get $band taps] {
            lassign $tap net x1 x2
            dict lappend places $net "$index tap"
            dict lappend xs $net [expr {($x1 + $x2) / 2}]
        }
        foreach track [dict get $band fixed] {
            lassign $track net - x1 x2
            dict lappend places $net "$index fixed"
            dict lappend xs $net [expr {($x1 + $x2) / 2}]
        }
        incr index
    }
    foreach net [concat $ports $pulled] {
        if {![dict exists $places $net]} {
            error "olitile::leveldet: net $net reaches no device"
        }
    }
    set wanted {}
    dict for {net list} $places {
        set distinct [lsort -unique $list]
        set bandCount [llength [lsort -unique [lmap place $distinct {lindex $place 0}]]]
        if {$net in $ports || $net in $pulled || $bandCount > 1 || [llength $distinct] > 1} {
            set values [lsort -real [dict get $xs $net]]
            set want [lindex $values [expr {[llength $values] / 2}]]
            if {$net in $pulled} {
                set want $x0
            }
            set position [lsearch -exact $leftSpines $net]
            if {$position >= 0} {
                set want [expr {$x0 + 0.01 * $position}]
            }
            if {$net in $rightSpines} {
                set want [lindex $values end]
            }
            foreach tap $own {
                lassign $tap body x1 x2
                if {$body eq $net} {
                    set want [expr {($x1 + $x2) / 2}]
                }
            }
            lappend wanted [list $net $want]
        }
    }

    set rowsRight 0
    foreach band $bands {
        set rowsRight [expr {max($rowsRight, [dict get $band right])}]
    }
    set slots {}
    for {set x [expr {$x0 + $spineStart}]} {$x <= $rowsRight - $spineStart} {set x [expr {$x + $spinePitch}]} {
        if {$window eq "" || $x + $spineWidth / 2 < [lindex $window 0] || $x - $spineWidth / 2 > [lindex $window 1]} {
            lappend slots [expr {round($x * 200.0) / 200.0}]
        }
    }
    set spineX [dict create]
    set first {}
    set rest {}
    foreach entry $wanted {
        if {[lsearch -index 0 $own [lindex $entry 0]] >= 0} {
            lappend first $entry
        } else {
            lappend rest $entry
        }
    }
    foreach entry [concat $first [lsort -real -index 1 $rest]] {
        lassign $entry net want
        set best ""
        foreach x $slots {
            if {$best eq "" || abs($x - $want) < abs($best - $want)} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "olitile::leveldet: no room for the spine of $net"
        }
        set slots [lsearch -all -inline -not -exact $slots $best]
        dict set spineX $net $best
    }
    foreach net $pulled {
        if {$window ne "" && [dict get $spineX $net] > [lindex $window 0]} {
            error "olitile::leveldet: the spine of $net lies right of the PNPs"
        }
    }
    foreach net $rightSpines {
        if {$window ne "" && [dict get $spineX $net] < [lindex $window 1]} {
            error "olitile::leveldet: the spine of $net lies left of the capacitors"
        }
    }
    foreach tap $own {
        lassign $tap body x1 x2
        set x [dict get $spineX $body]
        if {$x < $x1 + 0.2 || $x > $x2 - 0.2} {
            error "olitile::leveldet: the spine of $body misses its own tap"
        }
    }

    # TRACKS
    set index 0
    foreach band $bands {
        foreach side {top bottom} {
            set byNet [dict create]
            foreach point [dict get $band points] {
                lassign $point net x pointSide
                if {$pointSide eq $side} {
                    dict lappend byNet $net $x
                }
            }
            set intervals {}
            dict for {net values} $byNet {
                if {[dict exists $spineX $net]} {
                    lappend values [dict get $spineX $net]
                }
                lappend intervals [list $net [expr {[tcl::mathfunc::min {*}$values] - $trackEnd}] \
                    [expr {[tcl::mathfunc::max {*}$values] + $trackEnd}]]
            }
            lassign [olitile::pack_tracks $intervals $trackSpacing] trackSlots count
            dict set band ${side}Intervals $intervals
            dict set band ${side}Slots $trackSlots
            dict set band ${side}Count $count
        }
        lset bands $index $band
        incr index
    }

    # HEIGHTS
    set pitch [dict get $fingerRow trackPitch]
    set half [expr {[dict get $fingerRow trackHeight] / 2}]
    set portY [dict create]
    set y [expr {$ring + $clearance + $half}]
    foreach port $portTracks {
        dict set portY $port $y
        set y [expr {$y + $portPitch}]
    }
    set top [expr {$y - $portPitch + $half}]
    set index 0
    foreach band $bands {
        set trackTop [expr {[dict get $band topBase] + [dict get $fingerRow topTrack] + ([dict get $band topCount] - 1) * $pitch + $half}]
        switch -- [dict get $band kind] {
            row {
                set heights [olitile::strings_heights [dict get $band shape] [dict get $band topCount] [dict get $band bottomCount]]
                set below [dict get $heights below]
                set above [dict get $heights above]
                dict set band tapY [dict get $heights tapY]
            }
            cell {
                set below [expr {-$cellGap}]
                set above [expr {[dict get $band height] + $cellGap}]
            }
            sense {
                set count [llength [dict get $band capacitors]]
                set below [expr {min(-0.4, 0.9 - 0.8 * ($count - 1) - 0.5)}]
                set capacitorTop 0
                foreach capacitor [dict get $band capacitors] {
                    set capacitorTop [expr {max($capacitorTop, [lindex $capacitor 4])}]
                }
                set capacitorTop [expr {$capRaise + $capacitorTop + 0.14 + 0.8 * max(1, $count - 1) + $half}]
                set above [expr {max($trackTop, $capacitorTop)}]
            }
        }
        set y0 [expr {$top + $bandGap - $below}]
        dict set band y0 $y0
        set top [expr {$y0 + $above}]
        lset bands $index $band
        incr index
    }

    # LATCH-UP
    # Every diffusion must lie within 15 um of a tap of its own kind (LU.2 and
    # LU.3). A row's tap runs only below it, so a row taller than that needs
    # the p-tap of the row above to cover it from no more than 30 um above.
    set index 0
    foreach band $bands {
        incr index
        if {[dict get $band kind] ne "row"} continue
        set tapY [expr {[dict get $band y0] + [dict get $band tapY]}]
        foreach segment [dict get $band segments] {
            lassign $segment x plan
            if {[dict get $plan well] ne ""} continue
            foreach island [dict get $plan islands] {
                set w [lindex [dict get $island string] 2]
                if {$w - [dict get $band tapY] <= 15.0} continue
                set x1 [expr {$x + [dict get $island x]}]
                set x2 [expr {$x1 + [dict get $island width]}]
                set next [lindex $bands $index]
                set covered 0
                if {$next ne "" && [dict get $next kind] eq "row"} {
                    lassign [lindex [dict get $next segments] 0] nextX nextPlan
                    set nextTap [expr {[dict get $next y0] + [dict get $next tapY]}]
                    set covered [expr {[dict get $nextPlan well] eq "" && $nextTap - $tapY <= 30.0
                        && $nextX <= $x1 && $nextX + [dict get $nextPlan xmax] >= $x2}]
                }
                if {!$covered} {
                    error "olitile::leveldet: band $index has diffusion more than 15 um from its tap"
                }
            }
        }
    }

    dict create x0 $x0 bands $bands spineX $spineX portY $portY top $top right $rowsRight ports $ports
}

proc olitile::leveldet_draw {parameters} {
    variable fingerRow
    variable detectorLayout
    dict with detectorLayout {}
    set layout [olitile::leveldet_plan $parameters]
    set name [dict get $parameters name]
    set x0 [dict get $layout x0]
    set spineX [dict get $layout spineX]
    set right [dict get $layout right]
    set pitch [dict get $fingerRow trackPitch]
    set half [expr {[dict get $fingerRow trackHeight] / 2}]
    set spineYs [dict create]

    foreach band [dict get $layout bands] {
        set y0 [dict get $band y0]

        # TRACKS
        set trackY [dict create top {} bottom {}]
        foreach side {top bottom} {
            dict for {net slot} [dict get $band ${side}Slots] {
                if {$side eq "top"} {
                    set y [expr {$y0 + [dict get $band topBase] + [dict get $fingerRow topTrack] + $slot * $pitch}]
                } else {
                    set y [expr {$y0 - [dict get $fingerRow bottomTrack] - $slot * $pitch}]
                }
                dict set trackY $side $net $y
            }
            foreach interval [dict get $band ${side}Intervals] {
                lassign $interval net x1 x2
                set y [dict get $trackY $side $net]
                olitile::paint metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                set right [expr {max($right, $x2)}]
                if {[dict exists $spineX $net]} {
                    olitile::via via2 [dict get $spineX $net] $y 0.28
                    dict lappend spineYs $net $y
                }
            }
        }
        foreach track [dict get $band fixed] {
            lassign $track net y x1 x2 trackHalf
            set x [dict get $spineX $net]
            set y [expr {$y0 + $y}]
            olitile::paint metal2 [expr {min($x1, $x - $trackEnd)}] [expr {$y - $trackHalf}] [expr {max($x2, $x + $trackEnd)}] [expr {$y + $trackHalf}]
            olitile::via via2 $x $y 0.28
            dict lappend spineYs $net $y
            set right [expr {max($right, $x + $trackEnd)}]
        }

        switch -- [dict get $band kind] {
            row {
                # DEVICES AND TAPS
                set tapY [expr {$y0 + [dict get $band tapY]}]
                foreach segment [dict get $band segments] {
                    lassign $segment x plan
                    olitile::strings_paint $plan $x $y0 [dict get $trackY top] [dict get $trackY bottom] $tapY
                }
                foreach tap [dict get $band taps] {
                    lassign $tap net x1 x2
                    olitile::leveldet_tap_via [dict get $spineX $net] $tapY $x1 $x2
                    dict lappend spineYs $net $tapY
                }
            }
            cell {
                lassign [dict get $band origin] px py
                lassign [dict get [olitile::leaf [dict get $band cell]] box] left bottom
                olitile::place [expr {$px + $left}] [expr {$y0 + $py + $bottom}] [dict get $band cell]
                foreach tap [dict get $band taps] {
                    lassign $tap net x1 x2 y
                    olitile::leveldet_tap_via [dict get $spineX $net] [expr {$y0 + $y}] $x1 $x2
                    dict lappend spineYs $net [expr {$y0 + $y}]
                }
            }
            sense {
                lassign [dict get $band pnpOrigin] px py
                set pnp [olitile::leaf [dict get $band pnpCell]]
                lassign [dict get $pnp box] pnpLeft pnpBottom - pnpTop
                olitile::place [expr {$px + $pnpLeft}] [expr {$y0 + $py + $pnpBottom}] [dict get $band pnpCell]
                foreach point [dict get $band points] {
                    lassign $point net x
                    olitile::row_strap $x [expr {$y0 + $py + $pnpTop}] [dict get $trackY top $net]
                }
                foreach tap [dict get $band taps] {
                    lassign $tap net x1 x2 y
                    olitile::leveldet_tap_via [dict get $spineX $net] [expr {$y0 + $y}] $x1 $x2
                    dict lappend spineYs $net [expr {$y0 + $y}]
                }

                # CAPACITORS
                # Each bottom plate drops through a metal3 tab to a via3 and
                # runs to its spine on metal4 below the row. The first top plate
                # leaves to the left, each later one rises and passes over the
                # ones before it.
                set number 0
                foreach capacitor [dict get $band capacitors] {
                    lassign $capacitor - topNet bottomNet width length x
                    set plate [olitile::mim_paint $x [expr {$y0 + $capRaise}] $width $length]
                    lassign [dict get $plate box] px1 py1 px2 py2
                    lassign [dict get $plate top] tx1 ty1 tx2 ty2

                    set routeY [expr {$y0 + 0.9 - 0.8 * $number}]
                    set tabX [expr {$px1 + 0.6 + 0.8 * $number}]
                    olitile::paint metal3 [expr {$tabX - 0.3}] [expr {$routeY - 0.3}] [expr {$tabX + 0.3}] $py1
                    olitile::via via3 $tabX $routeY 0.32
                    olitile::leveldet_metal4 $tabX $routeY [dict get $spineX $bottomNet]
                    dict lappend spineYs $bottomNet $routeY

                    if {$number == 0} {
                        set routeY [expr {($ty1 + $ty2) / 2}]
                        olitile::leveldet_metal4 $tx1 $routeY [dict get $spineX $topNet]
                    } else {
                        set routeY [expr {$py2 + 0.8 * $number}]
                        set middle [expr {($tx1 + $tx2) / 2}]
                        olitile::paint metal4 [expr {$middle - 0.3}] $ty2 [expr {$middle + 0.3}] [expr {$routeY + 0.2}]
                        olitile::leveldet_metal4 $middle $routeY [dict get $spineX $topNet]
                    }
                    dict lappend spineYs $topNet $routeY
                    set right [expr {max($right, $px2)}]
                    incr number
                }
            }
        }
    }

    # PORTS
    dict for {port y} [dict get $layout portY] {
        set x [dict get $spineX $port]
        olitile::paint metal2 0 [expr {$y - $half}] [expr {$x + $trackEnd}] [expr {$y + $half}]
        olitile::via via2 $x $y 0.28
        dict lappend spineYs $port $y
    }
    set x [dict get $spineX VSS]
    set y [expr {$ring / 2}]
    olitile::paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    olitile::via via1 $x $y 0.26
    olitile::via via2 $x $y 0.28
    dict lappend spineYs VSS $y

    # SPINES
    dict for {net x} $spineX {
        set ys [dict get $spineYs $net]
        olitile::paint metal3 [expr {$x - $spineWidth / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $spineWidth / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }

    # RING AND PINS
    set right [expr {$right + $clearance + $ring}]
    set top [expr {[dict get $layout top] + $clearance + $ring}]
    olitile::substrate_ring 0 0 $right $top $ring
    set number 0
    foreach port [dict get $layout ports] {
        incr number
        if {$port eq "VSS"} {
            olitile::pin VSS $number metal1 0 0 $ring $ring
        } else {
            set y [dict get $layout portY $port]
            olitile::pin $port $number metal2 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]
        }
    }
    return $name
}

# Via1 and via2 from a tap strip (metal1 from X1 to X2 at Y) up to the spine
# at X, with the strip stretched to reach it.
proc olitile::leveldet_tap_via {x y x1 x2} {
    if {$x < $x1 + 0.2 || $x > $x2 - 0.2} {
        olitile::paint metal1 [expr {min($x1, $x - 0.2)}] [expr {$y - 0.145}] [expr {max($x2, $x + 0.2)}] [expr {$y + 0.145}]
    }
    olitile::paint metal1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    olitile::paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    olitile::via via1 $x $y 0.26
    olitile::via via2 $x $y 0.28
}

# Metal4 from (X1, Y) to a via3 on the spine at X2.
proc olitile::leveldet_metal4 {x1 y x2} {
    olitile::paint metal4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
    olitile::via via3 $x2 $y 0.32
}

# MIM CAPACITOR
# cap_mim_m3_1 of WIDTH by LENGTH with its lower-left at (X, Y): the metal3
# bottom plate, the capacitor layer, its contact and the metal4 top plate.
# Returns the bottom plate's box and, under top, the top plate's.

proc olitile::mim_paint {x y width length} {
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $length}]
    olitile::paint metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    olitile::paint mimcap $x $y $x2 $y2
    olitile::paint mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    olitile::paint metal4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    dict create box [list [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]] \
        top [list [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]]
}

