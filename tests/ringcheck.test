package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test ringcheck]
set rings [file join $work build mag]
set cases [file join $work cases]

# RINGS AROUND A LEAF
# Built here rather than taken from make, so that every edit below starts
# from a known ring.

file delete -force $work
file mkdir $cases
olitile::magic_run [join [list \
    "source [file join $root tcl olitile.tcl]" \
    "set olitile::build [file join $work build]" \
    "addpath [file join $root mag]" \
    "olitile::guardring -cell dcts -type p+ -width 0.5" \
    "olitile::guardring -cell dcts -type n+ -width 0.5 -name dcts_nring"] \n] [file join $work draw]

# EDITED COPIES

proc ring_copy {source name} {
    global rings cases
    set path [file join $cases $name.mag]
    file copy -force [file join $rings $source.mag] $path
    return $path
}

# Edits a copy in Magic with the commands that GENERATOR returns for the
# enclosed instance's box.
proc ring_edit {source name generator} {
    global root work
    set path [ring_copy $source $name]
    set layout [olitile::layout_read $path]
    set box [olitile::use_box [lindex [dict get $layout uses] 0]]
    set commands [{*}$generator $layout $box]
    olitile::magic_run [join [list "addpath [file join $root mag]" "load [file rootname $path]" $commands "save $path"] \n] [file join $work edit_$name]
    return $path
}

proc everywhere {layers layout box} {
    set commands [list "box -100um -100um 1000um 1000um"]
    foreach layer $layers {
        lappend commands "erase $layer"
    }
    return [join $commands \n]
}

proc ring_text {source name from to} {
    set path [ring_copy $source $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regsub -line -- $from $text $to text] != 1} {
        error "no single line matches $from in $source"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A slit of one grid step across the bottom side of the ring, where no pin
# escape crosses it. Painting it back restores each layer to its own band, the
# contacts to their centre line.
proc slit {layers repaint layout box} {
    lassign $box left bottom
    set lows {}
    set highs {}
    foreach tap {psubdiff nsubdiff} {
        if {![dict exists $layout layers $tap]} continue
        foreach rect [dict get $layout layers $tap] {
            lassign $rect - y1 - y2
            if {$y2 < $bottom} {
                lappend lows $y1
                lappend highs $y2
            }
        }
    }
    set low [tcl::mathfunc::min {*}$lows]
    set high [tcl::mathfunc::max {*}$highs]
    set x1 [olitile::grid [expr {$left + 0.5}]]
    set x2 [olitile::grid [expr {$x1 + 0.005}]]
    set commands {}
    foreach {layer inset} $layers {
        lappend commands [format "box %sum %sum %sum %sum" $x1 $low $x2 $high]
        lappend commands "erase $layer"
    }
    if {$repaint} {
        foreach {layer inset} $layers {
            lappend commands [format "box %sum %sum %sum %sum" $x1 [olitile::grid [expr {$low + $inset}]] $x2 [olitile::grid [expr {$high - $inset}]]]
            lappend commands "paint $layer"
        }
    }
    return [join $commands \n]
}

# HEALTHY RINGS

test ringcheck-1 {a p+ ring around a leaf passes} -body {
    olitile::ring_check [file join $rings dcts_ring.mag]
} -result {}

test ringcheck-2 {an n+ ring around a leaf passes} -body {
    olitile::ring_check [file join $rings dcts_nring.mag]
} -result {}

test ringcheck-3 {the ring built by make around pair_abba passes} -body {
    olitile::ring_check [file join $root build mag pair_abba_ring.mag]
} -result {}

# Rings drawn by hand into build/ are listed too, so only the rings of make
# are looked up here.
test ringcheck-23 {every ring built by make is listed and passes, both types around the pair and the mirror} -body {
    set handle [open [file join $root build ringed]]
    set listed [regexp -all -inline {\S+} [read $handle]]
    close $handle
    lmap ring {pair_abba_ring pair_abba_nring mirror_1to4_ring mirror_1to4_nring} {
        list $ring [expr {$ring in $listed}] [olitile::ring_check [file join $root build mag $ring.mag]]
    }
} -result {{pair_abba_ring 1 {}} {pair_abba_nring 1 {}} {mirror_1to4_ring 1 {}} {mirror_1to4_nring 1 {}}}

test ringcheck-4 {a slit cut and painted again leaves the ring closed} -body {
    olitile::ring_check [ring_edit dcts_ring refilled {slit {psubdiff 0 psubdiffcont 0.165 metal1 0 viali 0.165} 1}]
} -result {}

# GAPS

test ringcheck-5 {a gap of one grid step in the p+ tap fails} -body {
    olitile::ring_check [ring_edit dcts_ring tapgap {slit {psubdiff 0 psubdiffcont 0} 0}]
} -result {{the p+ tap is not a closed ring around dcts}}

test ringcheck-6 {a gap of one grid step in the metal1 fails} -body {
    olitile::ring_check [ring_edit dcts_ring metalgap {slit {metal1 0 viali 0} 0}]
} -result {{the metal1 is not a closed ring around dcts}}

test ringcheck-7 {a gap of one grid step in the n+ tap fails} -body {
    olitile::ring_check [ring_edit dcts_nring ntapgap {slit {nsubdiff 0 nsubdiffcont 0} 0}]
} -result {{the n+ tap is not a closed ring around dcts}}

test ringcheck-8 {a tap without contacts is not tied to its metal1} -body {
    olitile::ring_check [ring_edit dcts_ring nocontact {everywhere psubdiffcont}]
} -result {{the p+ tap has no contacts to the metal1 ring}}

# NET

test ringcheck-9 {a ring labelled with another net fails} -body {
    olitile::ring_check [ring_text dcts_ring relabelled {^(rlabel metal1 .*) VSS$} {\1 VDD}]
} -result {{the metal1 ring is labelled VDD, not VSS}}

test ringcheck-10 {a ring without its label fails} -body {
    olitile::ring_check [ring_text dcts_ring unlabelled {^rlabel metal1 .* VSS\nport 4 nsew\n} {}]
} -result {{the metal1 ring has no label}}

test ringcheck-11 {a p+ ring marked as n+ fails} -body {
    olitile::ring_check [ring_text dcts_ring wrongtype {^string olitile_ring p\+ } {string olitile_ring n+ }]
} -result {{the n+ tap is not a closed ring around dcts}}

# NO RING

test ringcheck-12 {a marked cell with its ring erased fails} -body {
    olitile::ring_check [ring_edit dcts_ring erased {everywhere {psubdiff psubdiffcont metal1 viali}}]
} -result {{the p+ tap is not a closed ring around dcts} {the metal1 is not a closed ring around dcts}}

test ringcheck-13 {a cell that was never ringed fails} -body {
    olitile::ring_check [file join $root mag dcts.mag]
} -result {{not marked as a ringed cell (no olitile_ring property)}}

test ringcheck-14 {a mark naming another cell fails} -body {
    olitile::ring_check [ring_text dcts_ring othercell {^(string olitile_ring p\+ VSS) dcts$} {\1 clkinv}]
} -result {{holds 0 instances of clkinv, not one}}

# BAD INPUT

test ringcheck-15 {a missing layout is an error} -body {
    olitile::ring_check [file join $cases nosuchcell.mag]
} -returnCodes error -match glob -result {no layout *nosuchcell.mag}

test ringcheck-16 {a truncated layout is an error} -body {
    set path [file join $cases truncated.mag]
    set handle [open [file join $rings dcts_ring.mag]]
    set text [read $handle]
    close $handle
    # Cut at a line end, so that the check meets the missing end line and not
    # a broken rectangle, wherever the middle of the file falls.
    set cut [string last \n $text [expr {[string length $text] / 2}]]
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 $cut]
    close $handle
    olitile::ring_check $path
} -returnCodes error -match glob -result {*ends before << end >>}

test ringcheck-17 {a garbled rectangle is an error} -body {
    olitile::ring_check [ring_text dcts_ring garbled {^rect ([-0-9]+) } {rect \1x }]
} -returnCodes error -match glob -result {unreadable line * of *garbled.mag: rect *}

test ringcheck-24 {a rectangle of no width is an error} -body {
    olitile::ring_check [ring_text dcts_ring flat {^rect ([-0-9]+) ([-0-9]+) [-0-9]+ } {rect \1 \2 \1 }]
} -returnCodes error -match glob -result {unreadable line * of *flat.mag: rect *}

test ringcheck-18 {a file that is not a layout is an error} -body {
    olitile::ring_check [file join $root cells dcts.spice]
} -returnCodes error -match glob -result {*dcts.spice is not a Magic layout}

test ringcheck-19 {a garbled mark is an error} -body {
    olitile::ring_check [ring_text dcts_ring garbledmark {^string olitile_ring .*$} {string olitile_ring ring}]
} -returnCodes error -match glob -result {unreadable olitile_ring property in *}

# LIST AND FRONT END

test ringcheck-20 {every ring guardring listed is checked} -body {
    set olitile::build [file join $work build]
    olitile::ring_check_all
} -cleanup {
    set olitile::build [file join $root build]
} -result {dcts_ring {} dcts_nring {}}

test ringcheck-25 {a ring drawn by hand stays listed and checked when make draws its rings again} -body {
    set tree [file join $work tree]
    file mkdir [file join $tree tests]
    foreach part {Makefile tcl mag cells tests/ringcheck.tcl} {
        file copy -force [file join $root $part] [file join $tree $part]
    }
    exec make --no-print-directory -C $tree build/mag/rings.done 2>@1
    olitile::magic_run [join [list \
        "source [file join $tree tcl olitile.tcl]" \
        "addpath [file join $tree mag]" \
        "olitile::guardring -cell dcts -name hand_ring"] \n] [file join $work hand]
    set rebuild [exec make --no-print-directory -C $tree -W build/netlist/pair_abba.spice build/mag/rings.done 2>@1]
    set handle [open [file join $tree build ringed]]
    set listed [regexp -all -inline {\S+} [read $handle]]
    close $handle
    list [regexp -line {^rm -f build/mag/rings.done } $rebuild] $listed \
        [lsort [split [exec tclsh [file join $tree tests ringcheck.tcl]] \n]]
} -result {1 {pair_abba_ring pair_abba_nring mirror_1to4_ring mirror_1to4_nring hand_ring} {{hand_ring: ring closed and tied} {mirror_1to4_nring: ring closed and tied} {mirror_1to4_ring: ring closed and tied} {pair_abba_nring: ring closed and tied} {pair_abba_ring: ring closed and tied}}}

test ringcheck-21 {the front end fails with its message on an open ring} -body {
    set code [catch {exec tclsh [file join $root tests ringcheck.tcl] [file join $rings dcts_ring.mag] [file join $cases tapgap.mag]} output]
    list $code [lsearch -inline [split $output \n] {ring check*}] [exec tclsh [file join $root tests ringcheck.tcl] [file join $rings dcts_ring.mag]]
} -match glob -result {1 {ring check failed} {*dcts_ring.mag: ring closed and tied}}

test ringcheck-22 {the front end reports an unreadable layout as an error, not a failure} -body {
    set code [catch {exec tclsh [file join $root tests ringcheck.tcl] [file join $cases nosuchcell.mag]} output options]
    list [lindex [dict get $options -errorcode] end] [string match "*ring check failed*" $output]
} -result {2 0}
