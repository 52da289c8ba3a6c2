namespace eval olitile::views {}

# XSCHEM SYMBOLS
# Pin names of a symbol in the order of its B lines, which is the order of
# @pinlist in the netlist.

proc olitile::views::symbol_pins {path} {
    if {![file exists $path]} {
        error "no symbol $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "v \{xschem version=*" $text]} {
        error "$path is not an xschem symbol"
    }
    set pins {}
    foreach line [split $text \n] {
        if {[string match "B 5 *" $line]} {
            if {![regexp {\{name=(\S+) dir=(in|out|inout)} $line -> name]} {
                error "unreadable pin line in $path: $line"
            }
            lappend pins $name
        }
    }
    if {[llength $pins] == 0} {
        error "symbol $path has no pins"
    }
    return $pins
}

# Pin names of a LEF macro in the order of its PIN statements.
proc olitile::views::lef_pins {path macro} {
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set closed 0
    set pins {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq [list MACRO $macro]} {
            set inside 1
        } elseif {$inside && $words eq [list END $macro]} {
            set closed 1
            break
        } elseif {$inside && [lindex $words 0] eq "PIN" && [llength $words] == 2} {
            lappend pins [lindex $words 1]
        }
    }
    if {!$closed} {
        error "no macro $macro in $path"
    }
    if {[llength $pins] == 0} {
        error "macro $macro in $path has no pins"
    }
    return $pins
}

# Mismatches of a symbol with its cell: the pins must follow the .subckt ports
# in order, because @pinlist is written in that order, and must be the LEF
# macro's pins as a set. An empty list means none.
proc olitile::views::symbol_mismatches {symbol netlist lef cell} {
    set pins [olitile::views::symbol_pins $symbol]
    set ports [olitile::subckt_ports $netlist $cell]
    set layout [olitile::views::lef_pins $lef $cell]
    set mismatches {}
    if {$pins ne $ports} {
        lappend mismatches "symbol pins {$pins} are not the ports {$ports} of the netlist"
    }
    if {[lsort $pins] ne [lsort $layout]} {
        lappend mismatches "symbol pins {$pins} are not the pins {$layout} of the LEF"
    }
    return $mismatches
}

# Netlists a schematic with the kit's xschemrc in batch and returns the text.
proc olitile::views::xschem_netlist {schematic workdir} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file exists $schematic]} {
        error "no schematic $schematic"
    }
    file delete -force $workdir
    file mkdir [file join $workdir home .xschem]
    set output [file join $workdir out]
    file mkdir $output
    # Symbols beside the schematic are found only from its own folder.
    set home $::env(HOME)
    set here [pwd]
    set ::env(HOME) [file normalize [file join $workdir home]]
    set output [file normalize $output]
    cd [file dirname [file normalize $schematic]]
    set failed [catch {exec xschem -n -s -q -x --tcl {set undo_type memory} --rcfile $rcfile -o $output [file tail $schematic] 2>@1} message]
    cd $here
    set ::env(HOME) $home
    set netlist [file join $output [file rootname [file tail $schematic]].spice]
    if {$failed || ![file exists $netlist]} {
        error "xschem wrote no netlist of $schematic: [lindex [split [string trim $message] \n] end]"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {[string match "*IS MISSING*" $text]} {
        error "xschem could not find a symbol of $schematic"
    }
    return $text
}

# VERILOG-A MODELS

proc olitile::views::compile {source output} {
    if {![file exists $source]} {
        error "no model source $source"
    }
    file mkdir [file dirname $output]
    file delete -force $output
    if {[catch {exec openvaf $source -o $output 2>@1} message] || ![file exists $output]} {
        error "openvaf could not compile $source"
    }
    return $output
}

# Output of the pump model at VIN with a load current, from an ngspice
# operating point.
proc olitile::views::pump_model_vout {osdi vin load workdir} {
    if {![file exists $osdi]} {
        error "no compiled model $osdi"
    }
    file delete -force $workdir
    file mkdir $workdir
    set handle [open [file join $workdir .spiceinit] w]
    puts $handle "osdi [file normalize $osdi]"
    close $handle
    set handle [open [file join $workdir model.sp] w]
    puts $handle [join [list \
        "dickson model at one point" \
        ".model pump dickson stages=6" \
        "Vin VIN 0 $vin" \
        "Vph1 PH1 0 0" \
        "Vph2 PH2 0 0" \
        "Vss VSS 0 0" \
        "N1 VIN PH1 PH2 VOUT VSS pump" \
        "Iload VOUT 0 $load" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print v(vout)" \
        ".endc" \
        ".end"] \n]
    close $handle
    set here [pwd]
    cd $workdir
    set failed [catch {exec ngspice -b model.sp 2>@1} output]
    cd $here
    if {$failed || ![regexp -line {^v\(vout\)\s*=\s*(\S+)} $output -> vout] || ![string is double -strict $vout]} {
        error "ngspice gave no output voltage for the pump model"
    }
    return $vout
}
