namespace eval olitile {}

# NETLIST WRITER
# Checks the options exactly as the generator does and writes
# build/netlist/NAME.spice from the same parameters.

proc olitile::netlist {kind args} {
    variable build
    if {[info commands ::olitile::${kind}_check] eq ""} {
        error "olitile::netlist: unknown generator $kind"
    }
    set parameters [olitile::${kind}_check $args]
    set text [olitile::${kind}_netlist $parameters]
    set directory [file join $build netlist]
    file mkdir $directory
    set path [file join $directory [dict get $parameters name].spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Instance line of one leaf, with its ports in the leaf's own order.
proc olitile::instance {name cell connections} {
    set ports [olitile::leaf_ports $cell]
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "instance $name of $cell leaves port $port open"
        }
        lappend nets [dict get $connections $port]
    }
    if {[dict size $connections] != [llength $ports]} {
        error "instance $name of $cell names a port the cell does not have"
    }
    return "$name [join $nets] $cell"
}

# Port order of a leaf, from the .subckt line of its schematic.
proc olitile::leaf_ports {cell} {
    variable root
    set path [file join $root cells $cell.spice]
    if {![file exists $path] && [info commands ::olitile::cell_schematic] ne ""} {
        set path [olitile::cell_schematic $cell]
    }
    olitile::subckt_ports $path $cell
}

proc olitile::subckt_ports {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no .subckt $cell in $path"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Port order and device lines of one .subckt, continuation lines joined.
proc olitile::subckt_read {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set found 0
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set found 1
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] > 0 && ![string match {[*$]*} $first]} {
            lappend devices $words
        }
    }
    if {!$found} {
        error "no .subckt $cell in $path"
    }
    return [dict create ports $ports devices $devices]
}
