namespace eval olitile {
    variable mimGrid [dict create \
        capmSpacing 0.88 rowGap 1.6 border 1.2 busInset 0.4 busWidth 0.8 tieOffset 0.4 \
        pinLength 0.6 maximumUnits 32 maximumLeaves 4]
}

# PARAMETERS

proc olitile::mimarray_defaults {} {
    return {unit 2p n 5 name ""}
}

proc olitile::mimarray_check {arguments} {
    variable unitPicofarads
    variable mimGrid
    set parameters [olitile::options olitile::mimarray [olitile::mimarray_defaults] $arguments]
    dict with parameters {}

    if {[catch {olitile::picofarads $unit} picofarads]} {
        error "olitile::mimarray: -unit $unit $picofarads"
    }
    set largest [expr {[dict get $mimGrid maximumLeaves] * $unitPicofarads}]
    if {$picofarads > $largest + 1e-9} {
        error "olitile::mimarray: -unit $unit is over the [format %g $largest]p limit"
    }
    set leaves [expr {round($picofarads / $unitPicofarads)}]
    if {$leaves < 1 || abs($leaves * $unitPicofarads - $picofarads) > 1e-9} {
        error "olitile::mimarray: -unit $unit is not a whole multiple of the 2p leaf"
    }

    # One row holds at most as many leaves as 32 units of one leaf each.
    set maximum [dict get $mimGrid maximumUnits]
    if {![olitile::whole $n 1 $maximum]} {
        error "olitile::mimarray: -n $n is not a whole number from 1 to $maximum"
    }
    set n [scan $n %d]
    if {$n * $leaves > $maximum} {
        error "olitile::mimarray: -n $n units of $unit need [expr {$n * $leaves}] leaves, over the limit of $maximum"
    }
    if {$name eq ""} {
        set name mimarray_[format %g $picofarads]p$n
    } elseif {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "olitile::mimarray: -name $name is not a cell name"
    }
    dict set parameters n [expr {$n}]
    dict set parameters name $name
    dict set parameters leaves $leaves
    return $parameters
}

# Grid of leaf sites: three rows, the units in the middle row between one dummy
# column at each end. Returns row, column and role (unit or dummy) of each site.
proc olitile::mimarray_sites {parameters} {
    set columns [expr {[dict get $parameters n] * [dict get $parameters leaves] + 2}]
    set sites {}
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set active [expr {$row == 1 && $column > 0 && $column < $columns - 1}]
            lappend sites [list $row $column [expr {$active ? "unit" : "dummy"}]]
        }
    }
    return $sites
}

# NETLIST

proc olitile::mimarray_netlist {parameters} {
    set name [dict get $parameters name]
    set lines [list ".subckt $name TOP BOT"]
    set units 0
    set dummies 0
    foreach site [olitile::mimarray_sites $parameters] {
        if {[lindex $site 2] eq "unit"} {
            lappend lines [olitile::instance XC[incr units] mim2p {TOP TOP BOT BOT}]
        }
    }
    foreach site [olitile::mimarray_sites $parameters] {
        if {[lindex $site 2] eq "dummy"} {
            lappend lines [olitile::instance XD[incr dummies] mim2p {TOP BOT BOT BOT}]
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# COMMAND

proc olitile::mimarray {args} {
    set parameters [olitile::mimarray_check $args]
    olitile::draw_cell [dict get $parameters name] {olitile::mimarray_draw $parameters}
    return [dict get $parameters name]
}

# LAYOUT
# One metal3 sheet under the whole array is the bottom plate of every leaf, so
# no metal3 of another net comes near a MiM cap (capm.2b, capm.11). The top
# plates of the units join on a metal4 bus in the gap above the middle row.
# Every dummy of the outer rows is tied to the sheet by a via3 in the border,
# and the two dummies at the ends of the middle row are strapped on metal4 to
# the dummy below them.

proc olitile::mimarray_draw {parameters} {
    variable mimGrid
    dict with parameters {}
    dict with mimGrid {}

    set leaf [olitile::leaf mim2p]
    lassign [dict get $leaf box] - - leafWidth leafHeight
    lassign [dict get $leaf layers mimcap] capmLeft - capmRight -
    lassign [dict get $leaf pins TOP box] strapLeft - strapRight -
    set pitch [expr {ceil(($capmRight - $capmLeft + $capmSpacing) * 200.0 - 1e-6) / 200.0}]
    set rowPitch [expr {$leafHeight + $rowGap}]
    set columns [expr {$n * $leaves + 2}]
    set width [expr {2 * $border + ($columns - 1) * $pitch + $leafWidth}]
    set height [expr {2 * $border + 3 * $leafHeight + 2 * $rowGap}]

    # LEAVES
    foreach site [olitile::mimarray_sites $parameters] {
        lassign $site row column
        olitile::place [expr {$border + $column * $pitch}] [expr {$border + $row * $rowPitch}] mim2p
    }
    olitile::paint metal3 0 0 $width $height

    # DUMMY TIES
    set bottom $border
    set middleBottom [expr {$border + $rowPitch}]
    set topEnd [expr {$border + 2 * $rowPitch + $leafHeight}]
    for {set column 0} {$column < $columns} {incr column} {
        set x1 [expr {$border + $column * $pitch + $strapLeft}]
        set x2 [expr {$border + $column * $pitch + $strapRight}]
        set middle [expr {($x1 + $x2) / 2}]
        olitile::paint metal4 $x1 [expr {$bottom - 2 * $tieOffset}] $x2 $bottom
        olitile::via via3 $middle [expr {$bottom - $tieOffset}] 0.32
        olitile::paint metal4 $x1 $topEnd $x2 [expr {$topEnd + 2 * $tieOffset}]
        olitile::via via3 $middle [expr {$topEnd + $tieOffset}] 0.32
        if {$column == 0 || $column == $columns - 1} {
            olitile::paint metal4 $x1 [expr {$middleBottom - $rowGap}] $x2 $middleBottom
        }
    }

    # TOP PLATE BUS
    set middleTop [expr {$middleBottom + $leafHeight}]
    set busBottom [expr {$middleTop + $busInset}]
    set busTop [expr {$busBottom + $busWidth}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x1 [expr {$border + $column * $pitch + $strapLeft}]
        set x2 [expr {$border + $column * $pitch + $strapRight}]
        olitile::paint metal4 $x1 $middleTop $x2 $busTop
    }
    olitile::paint metal4 [expr {$border + $pitch + $strapLeft}] $busBottom $width $busTop

    # PINS
    olitile::pin TOP 1 metal4 [expr {$width - $pinLength}] $busBottom $width $busTop
    olitile::pin BOT 2 metal3 0 $middleBottom $pinLength $middleTop
}
