package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test centroid]
set mag [file join $root build mag]

# CELLS UNDER TEST
# Built with the same commands as the Makefile.

set pairCommand {olitile::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -m 4 -pattern ABBA -dummies 1 -name pair_abba}
set groupedCommand {olitile::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -m 2 -pattern AABB -dummies 1}
set mirrorCommand {olitile::mirror -dev pfet_01v8 -ratio 1:4 -l 2}
set interleavedCommand {olitile::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -m 4 -pattern ABAB -dummies 1}
olitile::magic_run [join [list "source [file join $root tcl olitile.tcl]" $pairCommand $groupedCommand $mirrorCommand $interleavedCommand] \n] [file join $work build]
set grouped [file join $mag [dict get [olitile::pair_check [lrange $groupedCommand 1 end]] name].mag]
set interleaved [file join $mag [dict get [olitile::pair_check [lrange $interleavedCommand 1 end]] name].mag]

# Copy of pair_abba with every A finger moved by STEPS grid steps to the east
# or north. An east move takes the finger from below its diffusion to above its
# gate contact, so the metal straps that leave that window stay joined. A north
# move takes the whole column, so the tracks that cross it stay joined.
proc moved_copy {name direction steps} {
    global root work mag pairCommand
    set parameters [olitile::pair_check [lrange $pairCommand 1 end]]
    set fingers [olitile::pair_fingers $parameters]
    set islands [olitile::row_islands [dict get $parameters l] [llength $fingers]]
    set w [dict get $parameters w]
    set dir [file join $work cases]
    file mkdir $dir
    file copy -force [file join $mag pair_abba.mag] [file join $dir $name.mag]
    set script [list "load [file join $dir $name]"]
    foreach finger $fingers island $islands {
        if {[lindex $finger 0] ne "A"} continue
        lassign $island x1 x2
        if {$direction eq "e"} {
            set box [list [expr {$x1 - 0.1}] -0.2 [expr {$x2 + 0.1}] [expr {$w + 0.65}]]
        } else {
            set box [list [expr {$x1 - 0.1}] -10 [expr {$x2 + 0.1}] [expr {$w + 10}]]
        }
        lappend script "box [join [lmap value $box {format %.3fum $value}]]" "select area" \
            "move $direction [format %.3fum [expr {$steps * 0.005}]]" "select clear"
    }
    lappend script "save [file join $dir $name]"
    olitile::magic_run [join $script \n] [file join $work edit_$name]
    return [file join $dir $name.mag]
}

proc damaged_copy {name edit} {
    global work mag
    set dir [file join $work cases]
    file mkdir $dir
    set handle [open [file join $mag pair_abba.mag]]
    set text [read $handle]
    close $handle
    set edited [apply [list text $edit] $text]
    if {$edited eq $text} {
        error "the edit of $name left pair_abba.mag as it was"
    }
    set path [file join $dir $name.mag]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    return $path
}

# BUILT CELLS

test centroid-1 {the built ABBA pair is common-centroid} -body {
    olitile::centroid_check [file join $mag pair_abba.mag] GA GB
} -result {GA {7.1500 1.0000} GB {7.1500 1.0000} dx 0.0000 dy 0.0000 verdict pass}

test centroid-2 {an AABB pair of two fingers each is not} -body {
    olitile::centroid_check $grouped GA GB
} -result {GA {3.0100 1.0000} GB {5.7700 1.0000} dx 2.7600 dy 0.0000 verdict fail}

test centroid-3 {the mirror's diode finger sits at the centre of its outputs} -body {
    olitile::centroid_check [file join $mag mirror_1to4.mag] IN OUT -by diffusion
} -result {IN {10.3300 1.0000} OUT {10.3300 1.0000} dx 0.0000 dy 0.0000 verdict pass}

test centroid-4 {an ABAB pair is not common-centroid: its B fingers sit one finger pitch east of its A fingers} -body {
    list [olitile::centroid_check $interleaved GA GB] [olitile::centroid_check $interleaved GB GA]
} -result {{GA {6.4600 1.0000} GB {7.8400 1.0000} dx 1.3800 dy 0.0000 verdict fail} {GB {7.8400 1.0000} GA {6.4600 1.0000} dx 1.3800 dy 0.0000 verdict fail}}

# AT THE LIMIT

test centroid-limit-1 {A moved one grid step east passes} -body {
    olitile::centroid_check [moved_copy east1 e 1] GA GB
} -result {GA {7.1550 1.0000} GB {7.1500 1.0000} dx 0.0050 dy 0.0000 verdict pass}

test centroid-limit-2 {A moved two grid steps east fails} -body {
    olitile::centroid_check [moved_copy east2 e 2] GA GB
} -result {GA {7.1600 1.0000} GB {7.1500 1.0000} dx 0.0100 dy 0.0000 verdict fail}

test centroid-limit-3 {A moved one grid step north passes} -body {
    olitile::centroid_check [moved_copy north1 n 1] GA GB
} -result {GA {7.1500 1.0050} GB {7.1500 1.0000} dx 0.0000 dy 0.0050 verdict pass}

test centroid-limit-4 {A moved two grid steps north fails} -body {
    olitile::centroid_check [moved_copy north2 n 2] GA GB
} -result {GA {7.1500 1.0100} GB {7.1500 1.0000} dx 0.0000 dy 0.0100 verdict fail}

test centroid-order-1 {B named first gives the same verdicts} -body {
    list [olitile::centroid_check [file join $work cases east2.mag] GB GA] \
        [olitile::centroid_check [file join $work cases east1.mag] GB GA] \
        [olitile::centroid_check $grouped GB GA]
} -result {{GB {7.1500 1.0000} GA {7.1600 1.0000} dx 0.0100 dy 0.0000 verdict fail} {GB {7.1500 1.0000} GA {7.1550 1.0000} dx 0.0050 dy 0.0000 verdict pass} {GB {5.7700 1.0000} GA {3.0100 1.0000} dx 2.7600 dy 0.0000 verdict fail}}

# BAD INPUT

test centroid-input-1 {a missing layout is an error} -body {
    olitile::centroid_check [file join $work none.mag] GA GB
} -returnCodes error -match glob -result {olitile::centroid_check: no layout *none.mag}

test centroid-input-2 {a garbled rectangle is an error} -body {
    olitile::centroid_check [damaged_copy garbled {regsub {rect 138 0 238 400} $text {rect 138 zero 238 400}}] GA GB
} -returnCodes error -match glob -result {olitile::centroid_check: unreadable line * rect 138 zero 238 400}

test centroid-input-3 {a cut-off layout is an error} -body {
    set cut {string range $text 0 [string last \n $text [expr {[string length $text] / 2}]]}
    olitile::centroid_check [damaged_copy truncated $cut] GA GB
} -returnCodes error -match glob -result {olitile::centroid_check: * ends before << end >>}

test centroid-input-4 {a layout Magic cannot read is an error} -body {
    olitile::centroid_check [damaged_copy notech {string map {"tech sky130A" "tech nosuchtech"} $text}] GA GB
} -returnCodes error -match glob -result {olitile::centroid_check: Magic wrote no extraction of *notech.mag: *}

test centroid-input-5 {a layout without transistors is an error} -body {
    olitile::centroid_check [file join $root mag welltap.mag] GA GB
} -returnCodes error -match glob -result {olitile::centroid_check: * has no transistor channels}

test centroid-input-6 {a net no gate is on is an error} -body {
    olitile::centroid_check [file join $mag pair_abba.mag] GA GX
} -returnCodes error -match glob -result {olitile::centroid_check: no transistor with GX as its gate in *}

test centroid-input-7 {an A finger on a channel layer the reader does not know is an error} -body {
    set edit {string map [list "\nrect 414 0 514 400\n" "\n<< npass >>\nrect 414 0 514 400\n<< nmoslvt >>\n"] $text}
    olitile::centroid_check [damaged_copy unknown $edit] GA GB
} -returnCodes error -match glob -result {olitile::centroid_check: *unknown.mag shows no channel for 1 of its 10 extracted devices}
