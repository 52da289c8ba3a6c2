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

# VERILOG-A DETECTOR MODEL
# The bench figures come from one run of each extracted bench at tt 27 C:
#   signoff sim signoff/olitile.toml det_sweep --corner tt --samples 0 -j 2 --at temp=27
#   signoff sim signoff/olitile.toml det_iq --corner tt --samples 0 -j 2 --at temp=27
# The cases past a tolerance move one model parameter off the bench figure.

set detectorBench ""

proc detector_bench {} {
    global detectorBench
    if {$detectorBench eq ""} {
        set sweep [olitile::sizing::simulate det_sweep tt 27 {trip_rise hyst vdrop_on}]
        set iq [olitile::sizing::simulate det_iq tt 27 {iq}]
        set step [olitile::sizing::simulate det_step tt 27 {response}]
        set detectorBench [dict merge $sweep $iq $step]
    }
    return $detectorBench
}

proc detector_osdi {} {
    global root
    olitile::views::compile [file join $root views veriloga leveldet.va] [file join $root build osdi leveldet.osdi]
}

# Verdict of the model set to the bench figures but for CHANGES, and the
# verdict on the figure named. The drop is read at VDD 1.3 V across the switch
# in series with 12 Mohm, which gives ron.
proc detector_case {changes figure} {
    global work
    set bench [detector_bench]
    set drop [dict get $bench vdrop_on]
    set parameters [dict create \
        trip [dict get $bench trip_rise] \
        hyst [dict get $bench hyst] \
        iq [expr {[dict get $bench iq] * 1e-9}] \
        tresp [expr {[dict get $bench response] * 1e-3}] \
        ron [expr {$drop * 12e6 / (1.3 - $drop)}]]
    set parameters [dict merge $parameters $changes]
    set model [olitile::views::detector_model_figures [detector_osdi] $parameters [file join $work detector]]
    set result [olitile::views::detector_compare [detector_bench] $model]
    list [dict get $result pass] [lindex [dict get $result $figure] 3]
}

test views-detector-1 {the detector model meets the extracted detector at tt 27 C} -body {
    set model [olitile::views::detector_model_figures [detector_osdi] {} [file join $work detector]]
    set result [olitile::views::detector_compare [detector_bench] $model]
    puts "detector model: $result"
    dict get $result pass
} -result 1

test views-detector-2 {a rising trip 21 mV high or low fails, 19 mV passes} -body {
    set trip [dict get [detector_bench] trip_rise]
    lmap shift {0.021 -0.021 0.019 -0.019} {
        detector_case [list trip [expr {$trip + $shift}]] trip_rise
    }
} -result {{0 0} {0 0} {1 1} {1 1}}

test views-detector-3 {a hysteresis 21 mV high or low fails, 19 mV passes} -body {
    set hyst [dict get [detector_bench] hyst]
    lmap shift {0.021 -0.021 0.019 -0.019} {
        detector_case [list hyst [expr {$hyst + $shift}]] hyst
    }
} -result {{0 0} {0 0} {1 1} {1 1}}

test views-detector-4 {a quiescent current 21 % high or low fails, 19 % passes} -body {
    set iq [dict get [detector_bench] iq]
    lmap factor {1.21 0.79 1.19 0.81} {
        detector_case [list iq [expr {$factor * $iq * 1e-9}]] iq
    }
} -result {{0 0} {0 0} {1 1} {1 1}}

test views-detector-5 {a load switch 21 % stronger or weaker fails, 19 % passes} -body {
    set drop [dict get [detector_bench] vdrop_on]
    lmap factor {1.21 0.79 1.19 0.81} {
        set ron [expr {$factor * $drop * 12e6 / (1.3 - $factor * $drop)}]
        detector_case [list ron $ron] vdrop_on
    }
} -result {{0 0} {0 0} {1 1} {1 1}}

test views-detector-11 {a response 21 % slow or fast fails, 19 % passes} -body {
    set response [dict get [detector_bench] response]
    lmap factor {1.21 0.79 1.19 0.81} {
        detector_case [list tresp [expr {$factor * $response * 1e-3}]] response
    }
} -result {{0 0} {0 0} {1 1} {1 1}}

test views-detector-6 {a model with the sense of OUT and OUTB swapped fails} -body {
    set handle [open [file join $root views veriloga leveldet.va]]
    set original [read $handle]
    close $handle
    set text [string map {"- on * vdd" "- (1.0 - on) * vdd" "- (1.0 - on) * vdd" "- on * vdd"} $original]
    set source [write [file join $work swapped.va] $text]
    set osdi [olitile::views::compile $source [file join $work swapped.osdi]]
    # The swapped model never connects the load after the step, so its run
    # gives no response. Only that stop counts as a fail here; any other
    # error is the test's own and shows as one.
    if {[catch {olitile::views::detector_model_figures $osdi {} [file join $work detector]} model]} {
        if {$model ne "the detector model run gave no figures: no figure response in the bench output"} {
            error $model
        }
        set pass 0
    } else {
        set pass [dict get [olitile::views::detector_compare [detector_bench] $model] pass]
    }
    list [expr {$text ne $original}] $pass
} -result {1 0}

test views-detector-7 {a missing and a garbled detector model source do not compile} -body {
    set handle [open [file join $root views veriloga leveldet.va]]
    set text [string map {"endmodule" ""} [read $handle]]
    close $handle
    set garbled [write [file join $work garbled_det.va] $text]
    lmap source [list [file join $work none_det.va] $garbled] {
        list [catch {olitile::views::compile $source [file join $work det.osdi]} message] $message [file exists [file join $work det.osdi]]
    }
} -match glob -result {{1 {no model source *} 0} {1 {openvaf could not compile *} 0}}

test views-detector-8 {a missing or garbled compiled model is an error} -body {
    set garbled [write [file join $work garbled.osdi] "not a shared object\n"]
    lmap osdi [list [file join $work none.osdi] $garbled] {
        list [catch {olitile::views::detector_model_figures $osdi {} [file join $work detector]} message] $message
    }
} -match glob -result {{1 {no compiled model *}} {1 {*detector model*}}}

test views-detector-9 {an unknown or garbled parameter and a trip past the ramp are errors} -body {
    set osdi [detector_osdi]
    lmap parameters {{tripp 1.2} {trip 1.2V} {trip} {trip 1.6}} {
        list [catch {olitile::views::detector_model_figures $osdi $parameters [file join $work detector]} message] $message
    }
} -result {{1 {the detector model has no parameter tripp}} {1 {trip is not a number: 1.2V}} {1 {detector model parameters are not name value pairs: trip}} {1 {the detector model run gave no figures: no figure trip_rise in the bench output}}}

test views-detector-10 {the comparison needs every figure as a number from both sides} -body {
    set bench {trip_rise 1.215 hyst 0.155 iq 0.265 vdrop_on 0.0012}
    list \
        [catch {olitile::views::detector_compare $bench [dict remove $bench iq]} message] $message \
        [catch {olitile::views::detector_compare [dict replace $bench hyst nan] $bench} message] $message \
        [catch {olitile::views::detector_compare [dict replace $bench iq 0] $bench} message] $message
} -result {1 {no iq from the model} 1 {bench hyst is not a number: nan} 1 {bench iq 0 is not positive}}
