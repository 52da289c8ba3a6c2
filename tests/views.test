package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set work [file join $root build test views]
file mkdir $work

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# XSCHEM SYMBOL

test views-symbol-1 {the symbol's pins are the pump's ports in order} -body {
    expr {[olitile::views::symbol_pins [file join $root views xschem dickson6.sym]] eq
          [olitile::subckt_ports [file join $root build netlist dickson6.spice] dickson6]}
} -result 1

test views-symbol-2 {a symbol with two pins swapped is caught} -body {
    set handle [open [file join $root views xschem dickson6.sym]]
    set text [read $handle]
    close $handle
    set text [string map {name=PH1 name=TMP} $text]
    set text [string map {name=PH2 name=PH1} $text]
    set text [string map {name=TMP name=PH2} $text]
    set path [write [file join $work swapped.sym] $text]
    expr {[olitile::views::symbol_pins $path] eq [olitile::subckt_ports [file join $root build netlist dickson6.spice] dickson6]}
} -result 0

test views-symbol-3 {a missing symbol is an error} -body {
    olitile::views::symbol_pins [file join $work none.sym]
} -returnCodes error -match glob -result {no symbol *}

test views-symbol-4 {a garbled symbol is an error} -body {
    olitile::views::symbol_pins [write [file join $work garbled.sym] "v {xschem version=3.4.5}\nB 5 0 0 1 1 {VIN}\n"]
} -returnCodes error -match glob -result {unreadable pin line *}

test views-xschem-1 {the testbench netlists in batch and instantiates the pump by its ports} -body {
    set text [olitile::views::xschem_netlist [file join $root views xschem dickson6_tb.sch] [file join $work xschem]]
    regexp -line -inline {^x1 .*$} $text
} -result {{x1 VIN PH1 PH2 VOUT GND dickson6}}

# VERILOG-A PUMP MODEL

test views-model-1 {the pump model lies within 5 % of the extracted pump at tt 27 C} -body {
    set osdi [olitile::views::compile [file join $root views veriloga dickson.va] [file join $root build osdi dickson.osdi]]
    set model [olitile::views::pump_model_vout $osdi 0.45 100n [file join $work model]]
    set transistor [olitile::sizing::simulate pump_load tt 27 {vout}]
    set result [olitile::sizing::compare [dict get $transistor vout] $model 0.05]
    puts "pump model: $result"
    dict get $result pass
} -result 1

test views-model-2 {a missing model source is an error} -body {
    olitile::views::compile [file join $work none.va] [file join $work none.osdi]
} -returnCodes error -match glob -result {no model source *}

test views-model-3 {a garbled model source does not compile} -body {
    olitile::views::compile [write [file join $work garbled.va] "module dickson(VIN; endmodule\n"] [file join $work garbled.osdi]
} -returnCodes error -match glob -result {openvaf could not compile *}

test views-model-4 {a missing compiled model is an error} -body {
    olitile::views::pump_model_vout [file join $work none.osdi] 0.45 100n [file join $work none]
} -returnCodes error -match glob -result {no compiled model *}
