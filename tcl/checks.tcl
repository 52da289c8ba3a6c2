namespace eval olitile {}

# EXTRACTED NODES OF ONE CELL
# Returns a dict: ports (in the order of the .ext file), substrate, and for each
# node its area in each resist class, keyed by class name.

proc olitile::extract_nodes {cell magdir workdir} {
    set extraction [olitile::extract [file join $magdir $cell.mag] $workdir]
    set extFile [dict get $extraction file]
    set output [dict get $extraction output]
    set result [dict create ports {} substrate "" nodes {} shorts {}]
    foreach line [split $output \n] {
        if {[regexp {Ports "([^"]+)" and "([^"]+)" are electrically shorted} $line -> one two]} {
            dict lappend result shorts [list $one $two]
        }
    }

    set classes {}
    foreach line [split [dict get $extraction ext] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            resistclasses {
                set classes [lrange $words 1 end]
            }
            port {
                dict lappend result ports [string trim [lindex $words 1] \"]
            }
            node - substrate {
                set name [string trim [lindex $words 1] \"]
                set areas [lrange $words 7 end]
                if {[llength $classes] == 0 || [llength $areas] != 2 * [llength $classes]} {
                    error "unreadable node line in $extFile: $line"
                }
                set area {}
                foreach {a p} $areas {
                    lappend area $a
                }
                dict set result nodes $name $area
                if {[lindex $words 0] eq "substrate"} {
                    dict set result substrate $name
                }
            }
        }
    }
    return $result
}

# TAP CELL CHECK
# Stands in for LVS on a cell without devices. Every expected port must be its own
# net, and each must reach the well it taps: the first resist class of the
# technology is the p-well, the second the deep n-well, the third the n-well.

proc olitile::tap_check {cell magdir workdir expect} {
    set nodes [olitile::extract_nodes $cell $magdir $workdir]
    set problems {}
    foreach pair [dict get $nodes shorts] {
        lappend problems "ports [join $pair { and }] are shorted"
    }
    set classIndex {pwell 0 dnwell 1 nwell 2}
    dict for {port well} $expect {
        if {$port ni [dict get $nodes ports]} {
            lappend problems "port $port is missing"
            continue
        }
        if {$well eq "substrate"} {
            if {[dict get $nodes substrate] ne $port} {
                lappend problems "port $port is not the substrate"
            }
            continue
        }
        if {![dict exists $classIndex $well]} {
            error "unknown well $well for port $port"
        }
        if {![dict exists $nodes nodes $port]} {
            lappend problems "port $port has no node"
            continue
        }
        set area [lindex [dict get $nodes nodes $port] [dict get $classIndex $well]]
        if {!([string is double -strict $area] && $area > 0)} {
            lappend problems "port $port does not reach the $well"
        }
    }
    foreach port [dict get $nodes ports] {
        if {![dict exists $expect $port]} {
            lappend problems "unexpected port $port"
        }
    }
    return $problems
}

# NETLIST COMPARISON
# Compares two netlists of CELL with netgen, each read together with the leaf
# schematics. Returns 1 when the circuits match and 0 when netgen finds them
# different; anything else is an error.

proc olitile::netlist_compare {first second cell workdir} {
    variable root
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    file delete -force $workdir
    file mkdir $workdir
    set leaves [lsort [glob -directory [file join $root cells] *.spice]]
    set inputs {}
    foreach path [list $first $second] tag {first second} {
        if {![file exists $path]} {
            error "no netlist $path"
        }
        set combined [file join $workdir $tag.spice]
        set out [open $combined w]
        foreach file [concat $leaves [list $path]] {
            set handle [open $file]
            puts $out [read $handle]
            close $handle
        }
        close $out
        lappend inputs $combined
    }
    set report [file join $workdir compare.out]
    if {[catch {exec netgen -batch lvs "[lindex $inputs 0] $cell" "[lindex $inputs 1] $cell" $setup $report 2>@1} output]} {
        error "netgen failed: [lindex [split $output \n] end]"
    }
    if {![file exists $report]} {
        error "netgen wrote no report: [lindex [split [string trim $output] \n] end]"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {[regexp {Final result: Circuits match uniquely\.} $text]} {
        return 1
    }
    if {[regexp {Final result: Netlists do not match\.} $text]} {
        return 0
    }
    error "netgen gave no final result in $report"
}

# FAULT PATCHES
# Whether a planted-fault patch still applies to the tree at ROOT, tried on a
# copy of the files it names so that the tree is never touched.

proc olitile::patch_applies {patch root workdir} {
    if {![file exists $patch]} {
        error "no patch $patch"
    }
    set handle [open $patch]
    set text [read $handle]
    close $handle
    set files [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text]
    if {[llength $files] == 0} {
        error "$patch changes no file"
    }
    file delete -force $workdir
    foreach {- path} $files {
        set source [file join $root $path]
        if {![file exists $source]} {
            return 0
        }
        file mkdir [file join $workdir [file dirname $path]]
        file copy $source [file join $workdir $path]
    }
    expr {![catch {exec patch -p1 --dry-run -d $workdir -i [file normalize $patch] 2>@1}]}
}
