package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]

# Runs a generator on bad input under a name of its own, and reports the error
# code, the number of message lines, whether a cell or netlist was written and
# the message.
proc bad_input {kind args} {
    global root
    set cell bad$kind
    set code [catch {olitile::$kind {*}$args -name $cell} message]
    catch {olitile::netlist $kind {*}$args -name $cell}
    set written [expr {[file exists [file join $root build mag $cell.mag]] || [file exists [file join $root build netlist $cell.spice]]}]
    list $code [llength [split $message \n]] $written $message
}

# PAIR: BAD INPUT

test pair-input-1 {a device the kit does not have} -body {
    bad_input pair -dev nokit_fet
} -result {1 1 0 {olitile::pair: -dev nokit_fet is not a kit device (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt)}}

test pair-input-2 {width one grid step under the minimum} -body {
    bad_input pair -dev nfet_01v8_lvt -w 0.415
} -result {1 1 0 {olitile::pair: -w 0.415 is below the kit's minimum of 0.42 um for nfet_01v8_lvt}}

test pair-input-3 {length one grid step under the minimum} -body {
    bad_input pair -dev nfet_01v8_lvt -l 0.145
} -result {1 1 0 {olitile::pair: -l 0.145 is below the kit's minimum of 0.15 um for nfet_01v8_lvt}}

test pair-input-4 {the low-threshold PMOS needs L of 0.35} -body {
    bad_input pair -dev pfet_01v8_lvt -l 0.345
} -result {1 1 0 {olitile::pair: -l 0.345 is below the kit's minimum of 0.35 um for pfet_01v8_lvt}}

test pair-input-5 {the minimum sizes of every device are accepted} -body {
    lmap {dev l} {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35} {
        dict get [olitile::pair_check [list -dev $dev -w 0.42 -l $l]] name
    }
} -result {pair_nfet_01v8_w0p42_l0p15_m4_abba_d1 pair_nfet_01v8_lvt_w0p42_l0p15_m4_abba_d1 pair_pfet_01v8_w0p42_l0p15_m4_abba_d1 pair_pfet_01v8_lvt_w0p42_l0p35_m4_abba_d1}

test pair-input-6 {odd finger count for ABBA} -body {
    bad_input pair -m 3 -pattern ABBA
} -result {1 1 0 {olitile::pair: -m 3 is odd, and ABBA needs an even finger count}}

test pair-input-7 {odd finger count for AABB} -body {
    bad_input pair -m 1 -pattern AABB
} -result {1 1 0 {olitile::pair: -m 1 is odd, and AABB needs an even finger count}}

test pair-input-8 {unknown pattern} -body {
    bad_input pair -pattern ABCA
} -result {1 1 0 {olitile::pair: -pattern ABCA is not ABBA, ABAB or AABB}}

test pair-input-9 {zero and negative widths} -body {
    list [bad_input pair -w 0] [bad_input pair -w -2]
} -result {{1 1 0 {olitile::pair: -w 0 is not a positive length in um}} {1 1 0 {olitile::pair: -w -2 is not a positive length in um}}}

test pair-input-10 {zero length} -body {
    bad_input pair -l 0
} -result {1 1 0 {olitile::pair: -l 0 is not a positive length in um}}

test pair-input-11 {sizes that are not plain numbers or are off the grid} -body {
    list [lindex [bad_input pair -w nan] 3] [lindex [bad_input pair -w 2u] 3] [lindex [bad_input pair -l 0.502] 3]
} -result {{olitile::pair: -w nan is not a positive length in um} {olitile::pair: -w 2u is not a positive length in um} {olitile::pair: -l 0.502 is off the 5 nm grid}}

test pair-input-12 {a finger wider than the tap reach} -body {
    bad_input pair -w 10.005
} -result {1 1 0 {olitile::pair: -w 10.005 is over the 10 um finger limit}}

test pair-input-13 {finger and dummy counts} -body {
    list [lindex [bad_input pair -m 0] 3] [lindex [bad_input pair -m 34] 3] [lindex [bad_input pair -dummies 5] 3] [lindex [bad_input pair -dummies -1] 3]
} -result {{olitile::pair: -m 0 is not a whole number from 1 to 32} {olitile::pair: -m 34 is not a whole number from 1 to 32} {olitile::pair: -dummies 5 is not a whole number from 0 to 4} {olitile::pair: -dummies -1 is not a whole number from 0 to 4}}

test pair-input-17 {one past each upper limit, and each limit taken} -body {
    list [lindex [bad_input pair -m 33] 3] [lindex [bad_input pair -l 20.005] 3] [lindex [bad_input pair -dummies 5] 3] \
        [dict get [olitile::pair_check {-w 10 -l 20 -m 32 -dummies 4}] name]
} -result {{olitile::pair: -m 33 is not a whole number from 1 to 32} {olitile::pair: -l 20.005 is over the 20 um limit} {olitile::pair: -dummies 5 is not a whole number from 0 to 4} pair_nfet_01v8_lvt_w10_l20_m32_abba_d4}

test pair-input-18 {finger and dummy counts take plain decimal digits only} -body {
    concat [lmap value {{ 4} 0x4 +4 4.0} {lindex [bad_input pair -m $value] 3}] \
        [lmap value {{1 } 0x1 -0} {lindex [bad_input pair -dummies $value] 3}] \
        [list [lindex [bad_input pair -m 034] 3] [lindex [bad_input pair -dummies 05] 3]] \
        [list [dict get [olitile::pair_check {-m 010 -dummies 04}] name]]
} -result {{olitile::pair: -m  4 is not a whole number from 1 to 32} {olitile::pair: -m 0x4 is not a whole number from 1 to 32} {olitile::pair: -m +4 is not a whole number from 1 to 32} {olitile::pair: -m 4.0 is not a whole number from 1 to 32} {olitile::pair: -dummies 1  is not a whole number from 0 to 4} {olitile::pair: -dummies 0x1 is not a whole number from 0 to 4} {olitile::pair: -dummies -0 is not a whole number from 0 to 4} {olitile::pair: -m 034 is not a whole number from 1 to 32} {olitile::pair: -dummies 05 is not a whole number from 0 to 4} pair_nfet_01v8_lvt_w2_l0p5_m10_abba_d4}

test pair-input-19 {lengths with a leading zero are read as decimal, one step past each limit is still refused} -body {
    list [dict get [olitile::pair_check {-w 010 -l 020}] name] [dict get [olitile::pair_check {-w 09 -l 08.5}] name] \
        [lindex [bad_input pair -w 010.005] 3] [lindex [bad_input pair -l 020.005] 3] [lindex [bad_input pair -w { 2}] 3]
} -result {pair_nfet_01v8_lvt_w10_l20_m4_abba_d1 pair_nfet_01v8_lvt_w9_l8p5_m4_abba_d1 {olitile::pair: -w 010.005 is over the 10 um finger limit} {olitile::pair: -l 020.005 is over the 20 um limit} {olitile::pair: -w  2 is not a positive length in um}}

test pair-input-14 {unknown option} -body {
    bad_input pair -fingers 4
} -result {1 1 0 {olitile::pair: unknown option -fingers}}

test pair-input-15 {option without a value} -body {
    list [catch {olitile::pair -m 4 -dev} message] $message
} -result {1 {olitile::pair: option -dev needs a value}}

test pair-input-16 {a name that is not a cell name} -body {
    list [catch {olitile::pair -name 2pair} message] $message
} -result {1 {olitile::pair: -name 2pair is not a cell name}}

# PAIR: NAMES, ORDER AND NETLIST

test pair-name-1 {names follow the parameters} -body {
    lmap arguments {{} {-pattern abab} {-dev pfet_01v8 -w 1.5 -l 0.25 -m 2 -pattern AABB -dummies 0} {-name pair_abba}} {
        dict get [olitile::pair_check $arguments] name
    }
} -result {pair_nfet_01v8_lvt_w2_l0p5_m4_abba_d1 pair_nfet_01v8_lvt_w2_l0p5_m4_abab_d1 pair_pfet_01v8_w1p5_l0p25_m2_aabb_d0 pair_abba}

test pair-order-1 {the patterns repeat over M fingers each} -body {
    list [olitile::pair_sequence ABBA 4] [olitile::pair_sequence ABBA 6] [olitile::pair_sequence ABAB 3] [olitile::pair_sequence AABB 4]
} -result {ABBAABBA ABBAABBAABBA ABABAB AABBAABB}

test pair-order-2 {dummies at both ends, and each device faces both ways equally} -body {
    set fingers [olitile::pair_fingers [olitile::pair_check {-m 4 -pattern ABBA -dummies 2}]]
    set facing [dict create]
    foreach finger $fingers {
        lassign $finger role gate left
        dict incr facing $role[string index $left 0]
    }
    list [llength $fingers] [lindex $fingers 0] [lindex $fingers end] [lsort -stride 2 [dict get $facing]]
} -result {12 {dummy B B B} {dummy B B B} {AD 2 AS 2 BD 2 BS 2 dummyB 4}}

test pair-netlist-1 {one kit instance a finger, dummies tied to the body} -body {
    set text [olitile::pair_netlist [olitile::pair_check {-m 4 -pattern ABBA -dummies 1 -name pair_abba}]]
    list [lindex [split $text \n] 0] [regexp -all -line {^XA\d+ DA GA SA B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5$} $text] \
        [regexp -all -line {^XB\d+ DB GB SB B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5$} $text] \
        [regexp -all -line {^XD\d+ B B B B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5$} $text] \
        [regexp -nocase {\sm\s*=} $text]
} -result {{.subckt pair_abba DA GA SA DB GB SB B} 4 4 2 0}

# MIRROR: BAD INPUT

test mirror-input-1 {ratio with no reference device} -body {
    bad_input mirror -ratio 0:4
} -result {1 1 0 {olitile::mirror: -ratio 0:4 is not 1:N with N a whole number from 1 to 16}}

test mirror-input-2 {ratio that is not a number} -body {
    bad_input mirror -ratio 1:x
} -result {1 1 0 {olitile::mirror: -ratio 1:x is not 1:N with N a whole number from 1 to 16}}

test mirror-input-3 {ratios outside 1:1 to 1:16} -body {
    list [lindex [bad_input mirror -ratio 1:0] 3] [lindex [bad_input mirror -ratio 1:17] 3] [lindex [bad_input mirror -ratio 2:4] 3]
} -result {{olitile::mirror: -ratio 1:0 is not 1:N with N a whole number from 1 to 16} {olitile::mirror: -ratio 1:17 is not 1:N with N a whole number from 1 to 16} {olitile::mirror: -ratio 2:4 is not 1:N with N a whole number from 1 to 16}}

test mirror-input-4 {device and sizes are checked as for the pair} -body {
    list [lindex [bad_input mirror -dev nokit_fet] 3] [lindex [bad_input mirror -w 0] 3] [lindex [bad_input mirror -w -1] 3] \
        [lindex [bad_input mirror -dev pfet_01v8_lvt -l 0.345] 3] [lindex [bad_input mirror -dev pfet_01v8 -w 0.415] 3]
} -result {{olitile::mirror: -dev nokit_fet is not a kit device (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt)} {olitile::mirror: -w 0 is not a positive length in um} {olitile::mirror: -w -1 is not a positive length in um} {olitile::mirror: -l 0.345 is below the kit's minimum of 0.35 um for pfet_01v8_lvt} {olitile::mirror: -w 0.415 is below the kit's minimum of 0.42 um for pfet_01v8}}

test mirror-input-5 {unknown option and missing value} -body {
    list [lindex [bad_input mirror -m 4] 3] [catch {olitile::mirror -ratio} message] $message
} -result {{olitile::mirror: unknown option -m} 1 {olitile::mirror: option -ratio needs a value}}

test mirror-input-6 {one past each upper limit, and each limit taken} -body {
    list [lindex [bad_input mirror -w 10.005] 3] [lindex [bad_input mirror -l 20.005] 3] [lindex [bad_input mirror -ratio 1:17] 3] \
        [dict get [olitile::mirror_check {-w 10 -l 20 -ratio 1:16}] name]
} -result {{olitile::mirror: -w 10.005 is over the 10 um finger limit} {olitile::mirror: -l 20.005 is over the 20 um limit} {olitile::mirror: -ratio 1:17 is not 1:N with N a whole number from 1 to 16} mirror_1to16_w10_l20}

test mirror-input-7 {the output count takes plain decimal digits only} -body {
    list [lindex [bad_input mirror -ratio {1: 4}] 3] [lindex [bad_input mirror -ratio 1:0x4] 3] \
        [lindex [bad_input mirror -ratio 1:+4] 3] [lindex [bad_input mirror -ratio 1:017] 3] \
        [dict get [olitile::mirror_check {-ratio 1:016}] name]
} -result {{olitile::mirror: -ratio 1: 4 is not 1:N with N a whole number from 1 to 16} {olitile::mirror: -ratio 1:0x4 is not 1:N with N a whole number from 1 to 16} {olitile::mirror: -ratio 1:+4 is not 1:N with N a whole number from 1 to 16} {olitile::mirror: -ratio 1:017 is not 1:N with N a whole number from 1 to 16} mirror_1to16}

# MIRROR: NAMES, ORDER AND NETLIST

test mirror-name-1 {names follow the ratio, and other sizes are added} -body {
    lmap arguments {{-dev pfet_01v8 -ratio 1:4 -l 2} {-ratio 1:8} {-dev nfet_01v8_lvt -ratio 1:2 -w 1 -l 0.5}} {
        dict get [olitile::mirror_check $arguments] name
    }
} -result {mirror_1to4 mirror_1to8 mirror_1to2_nfet_01v8_lvt_w1_l0p5}

test mirror-order-1 {the diode finger sits at the centre} -body {
    lmap ratio {1:1 1:3 1:4} {
        join [lmap finger [olitile::mirror_fingers [olitile::mirror_check [list -ratio $ratio]]] {
            string map {dummy d IN D OUT o} [lindex $finger 0]
        }] ""
    }
} -result {dDod doDood dooDood}

test mirror-netlist-1 {diode, outputs and dummies} -body {
    set text [olitile::mirror_netlist [olitile::mirror_check {-dev pfet_01v8 -ratio 1:4 -l 2}]]
    list [lindex [split $text \n] 0] [regexp -all -line {^XIN IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=2$} $text] \
        [regexp -all -line {^XOUT\d+ OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=2$} $text] \
        [regexp -all -line {^XD\d+ B B B B sky130_fd_pr__pfet_01v8 W=2 L=2$} $text]
} -result {{.subckt mirror_1to4 IN OUT S B} 1 4 2}
