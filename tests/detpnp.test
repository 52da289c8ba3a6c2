package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test detpnp]

# EMITTER VOLTAGES AT 1 NA

proc emitter_voltages {netlist folder} {
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    file delete -force $folder
    file mkdir $folder

    # The kit's models need HSPICE compatibility before the deck is read.
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join [list \
        "detpnp emitters at 1 nA, tt 27 C" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file normalize $netlist]" \
        ".temp 27" \
        "Is 0 es 1n" \
        "Ir 0 er 1n" \
        "Ih1 0 eh1 1n" \
        "Ih2 0 eh2 1n" \
        "Ih3 0 eh3 1n" \
        "X1 es er 0 eh1 eh2 eh3 detpnp" \
        ".control" \
        "op" \
        "let ves = v(es)" \
        "let ver = v(er)" \
        "let veh = v(eh3)" \
        "print ves ver veh" \
        ".endc" \
        ".end"] \n]
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed} {
        set lines [split [string trim $output] \n]
        set first [lsearch -inline -nocase $lines *error*]
        error "ngspice did not run on $netlist: [expr {$first ne "" ? [string trim $first] : [lindex $lines end]}]"
    }
    olitile::sizing::bench_figures $output {ves ver veh}
}

proc extract_detpnp {} {
    global root
    set netlist [file join $root build extracted detpnp.spice]
    file delete $netlist
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract [file join signoff olitile.toml] detpnp 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff extract failed: [lindex [split [string trim $output] \n] end]"
    }
    return $netlist
}

# EXTRACTED AGAINST SCHEMATIC

test detpnp-1 {extracted emitter voltages lie within 1 mV of the schematic's} -body {
    set schematic [emitter_voltages [file join $root cells detpnp.spice] [file join $work schematic]]
    set extracted [emitter_voltages [extract_detpnp] [file join $work extracted]]
    set worst 0.0
    foreach name {ves ver veh} {
        set worst [expr {max($worst, abs([dict get $extracted $name] - [dict get $schematic $name]))}]
    }
    puts "emitters at 1 nA: schematic $schematic, extracted $extracted"
    expr {$worst <= 1e-3}
} -result 1

test detpnp-2 {a garbled netlist is an error} -body {
    set path [file join $work garbled.spice]
    file mkdir $work
    set handle [open $path w]
    puts $handle ".subckt detpnp ES ER VSS\nX0 VSS VSS ES sky130_fd_pr__pnp_05v5_W0p6"
    close $handle
    emitter_voltages $path [file join $work garbled]
} -returnCodes error -match regexp -result {^(ngspice did not run on .*garbled|no figure ves)}

test detpnp-3 {a missing netlist is an error} -body {
    emitter_voltages [file join $work none.spice] [file join $work missing]
} -returnCodes error -match glob -result {no netlist *}
