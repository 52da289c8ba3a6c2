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

test views-symbol-5 {both symbols follow their netlist ports and LEF pins} -body {
    lmap cell {dickson6 leveldet} {
        olitile::views::symbol_mismatches [file join $root views xschem $cell.sym] \
            [file join $root build netlist $cell.spice] [file join $root views lef $cell.lef] $cell
    }
} -result {{} {}}

test views-symbol-6 {a detector symbol with OUT and OUTB swapped breaks the port order only} -body {
    set handle [open [file join $root views xschem leveldet.sym]]
    set text [read $handle]
    close $handle
    set text [string map {name=OUTB name=TMP} $text]
    set text [string map {name=OUT name=OUTB} $text]
    set text [string map {name=TMP name=OUT} $text]
    set path [write [file join $work swapped_det.sym] $text]
    olitile::views::symbol_mismatches $path [file join $root build netlist leveldet.spice] [file join $root views lef leveldet.lef] leveldet
} -result {{symbol pins {VDD VSS OUTB OUT VLOAD} are not the ports {VDD VSS OUT OUTB VLOAD} of the netlist}}

test views-symbol-7 {a detector symbol with a renamed pin differs from the netlist and the LEF} -body {
    set handle [open [file join $root views xschem leveldet.sym]]
    set text [string map {name=VLOAD name=VLD} [read $handle]]
    close $handle
    set path [write [file join $work renamed_det.sym] $text]
    llength [olitile::views::symbol_mismatches $path [file join $root build netlist leveldet.spice] [file join $root views lef leveldet.lef] leveldet]
} -result 2

test views-symbol-8 {a LEF without the macro, a missing LEF and a macro without pins are errors} -body {
    set empty [write [file join $work empty.lef] "VERSION 5.7 ;\nMACRO leveldet\n  CLASS BLOCK ;\nEND leveldet\nEND LIBRARY\n"]
    lmap arguments [list \
        [list [file join $root views lef dickson6.lef] leveldet] \
        [list [file join $work none.lef] leveldet] \
        [list $empty leveldet]] {
        list [catch {olitile::views::lef_pins {*}$arguments} message] [lindex $message 0]
    }
} -result {{1 no} {1 no} {1 macro}}

test views-xschem-1 {the testbench netlists in batch and instantiates the pump by its ports} -body {
    set text [olitile::views::xschem_netlist [file join $root views xschem dickson6_tb.sch] [file join $work xschem]]
    regexp -line -inline {^x1 .*$} $text
} -result {{x1 VIN PH1 PH2 VOUT GND dickson6}}

test views-xschem-2 {the detector testbench netlists in batch and instantiates the detector by its ports} -body {
    set text [olitile::views::xschem_netlist [file join $root views xschem leveldet_tb.sch] [file join $work xschem_det]]
    regexp -line -inline {^x1 .*$} $text
} -result {{x1 VDD GND OUT OUTB VLOAD leveldet}}

test views-xschem-3 {a testbench whose symbol is missing is an error} -body {
    set folder [file join $work lost]
    file mkdir $folder
    set handle [open [file join $root views xschem leveldet_tb.sch]]
    set text [read $handle]
    close $handle
    write [file join $folder lost_tb.sch] $text
    olitile::views::xschem_netlist [file join $folder lost_tb.sch] [file join $work xschem_lost]
} -returnCodes error -match glob -result {xschem wrote no netlist of *}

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
