namespace eval olitile::sizing {
    variable alpha 0.015            ;# top-plate wiring, switch junctions and tubs
    variable areaPerPicofarad 693.0 ;# um2 per pF of (1+alpha)C, from the floor plan
}

# The floor plan puts 30 units of 2.02 pF in 34,500 um2 of columns and adds
# 7,700 um2 of end cells, rails and ring, 42,200 um2 for 60.9 pF of (1+alpha)C.

# PUMP EQUATIONS
# Voltages in V, currents in A, frequency in Hz, capacitance in F.

proc olitile::sizing::unloaded {vin stages {alpha ""}} {
    if {$alpha eq ""} {set alpha $::olitile::sizing::alpha}
    olitile::sizing::numbers vin $vin stages $stages alpha $alpha
    expr {$vin + $stages * $vin / (1.0 + $alpha)}
}

proc olitile::sizing::droop {stages load frequency capacitance} {
    olitile::sizing::numbers stages $stages load $load frequency $frequency capacitance $capacitance
    expr {$stages * $load / ($frequency * $capacitance)}
}

proc olitile::sizing::leakage_droop {stages leakage frequency capacitance} {
    olitile::sizing::numbers stages $stages leakage $leakage frequency $frequency capacitance $capacitance
    expr {($stages + 1) * $leakage / (2.0 * $frequency * $capacitance)}
}

# Area in um2 of the flying capacitors CAPACITANCES (in F).
proc olitile::sizing::area {capacitances {alpha ""}} {
    variable areaPerPicofarad
    if {$alpha eq ""} {set alpha $::olitile::sizing::alpha}
    set total 0.0
    foreach capacitance $capacitances {
        olitile::sizing::numbers capacitance $capacitance
        set total [expr {$total + (1.0 + $alpha) * $capacitance * 1e12}]
    }
    expr {$areaPerPicofarad * $total}
}

proc olitile::sizing::numbers {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value != $value} {
            error "$name is not a number: $value"
        }
    }
}

# COMPARISON
# Relative error of MEASURED against PREDICTED, and whether it lies within
# TOLERANCE (a fraction). A prediction of zero or of the other sign fails.

proc olitile::sizing::compare {predicted measured tolerance} {
    olitile::sizing::numbers predicted $predicted measured $measured tolerance $tolerance
    if {$predicted == 0} {
        error "a prediction of zero cannot be compared"
    }
    set error [expr {($measured - $predicted) / abs($predicted)}]
    set pass [expr {abs($error) <= $tolerance && $measured * $predicted > 0}]
    dict create predicted $predicted measured $measured error $error pass $pass
}

# FIGURES FROM SIGNOFF AND FROM BENCH OUTPUT

proc olitile::sizing::report_figure {path name} {
    package require json
    if {![file exists $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} report]} {
        error "report $path is not JSON"
    }
    if {![dict exists $report figures $name]} {
        error "report $path has no figure $name"
    }
    set value [dict get $report figures $name]
    olitile::sizing::numbers $name $value
    return $value
}

# Figures printed by a bench as "name = number", as echo or meas print them;
# NAMES must all be there.
proc olitile::sizing::bench_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+from=.*)?\s*$} $line -> name value]} {
            if {$name in $names} {
                olitile::sizing::numbers $name $value
                dict set figures $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name in the bench output"
        }
    }
    return $figures
}

# EFFICIENCY AGAINST THE SWITCHED-CAPACITOR BOUND
# No pump can beat VOUT/((N+1)*VIN), so a figure above it is a bench fault and
# fails here. TEXT is the output of one pump_eff run.

proc olitile::sizing::efficiency_check {text} {
    set figures [olitile::sizing::bench_figures $text {efficiency sc_limit}]
    set efficiency [dict get $figures efficiency]
    set bound [dict get $figures sc_limit]
    if {!($bound > 0 && $bound <= 100)} {
        error "sc_limit $bound % is not a bound"
    }
    if {!($efficiency > 0)} {
        error "efficiency $efficiency % is not positive"
    }
    if {$efficiency > $bound} {
        error "efficiency $efficiency % is above the switched-capacitor bound $bound %"
    }
    dict create efficiency $efficiency sc_limit $bound margin [expr {$bound - $efficiency}]
}

# Runs BENCH with signoff at one corner and returns the figures NAMES.
proc olitile::sizing::simulate {bench corner temperature names} {
    variable ::olitile::root
    set config [file join $::olitile::root signoff olitile.toml]
    set at [list --corner $corner --samples 0 -j 2]
    if {$temperature ne ""} {
        lappend at --at temp=$temperature
    }
    if {[catch {exec signoff sim $config $bench {*}$at 2>@1} output]} {
        error "signoff sim $bench failed: [lindex [split [string trim $output] \n] end]"
    }
    set runs [glob -nocomplain -directory [file join $::olitile::root build signoff olitile.sim.$bench spec $bench] *]
    if {[llength $runs] != 1} {
        error "signoff sim $bench left [llength $runs] runs, not one"
    }
    set handle [open [file join [lindex $runs 0] run.log]]
    set text [read $handle]
    close $handle
    olitile::sizing::bench_figures $text $names
}
