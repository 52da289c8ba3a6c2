namespace eval olitile::views {
    # Tolerance of each detector figure, model against extracted bench:
    # {limit absolute} in V or {limit relative} as a fraction.
    variable detectorTolerances {
        trip_rise {0.020 absolute}
        hyst {0.020 absolute}
        iq {0.20 relative}
        vdrop_on {0.20 relative}
        response {0.20 relative}
    }
    variable detectorParameters {trip hyst iq ron roff rout tresp}
}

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

# A fresh run folder whose .spiceinit loads the compiled model.
proc olitile::views::model_folder {osdi workdir} {
    if {![file exists $osdi]} {
        error "no compiled model $osdi"
    }
    file delete -force $workdir
    file mkdir $workdir
    set handle [open [file join $workdir .spiceinit] w]
    puts $handle "osdi [file normalize $osdi]"
    close $handle
}

# Runs model.sp of the folder and returns {failed output}.
proc olitile::views::model_run {workdir} {
    set here [pwd]
    cd $workdir
    set failed [catch {exec ngspice -b model.sp 2>@1} output]
    cd $here
    return [list $failed $output]
}

# Output of the pump model at VIN with a load current, from an ngspice
# operating point.
proc olitile::views::pump_model_vout {osdi vin load workdir} {
    olitile::views::model_folder $osdi $workdir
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
    lassign [olitile::views::model_run $workdir] failed output
    if {$failed || ![regexp -line {^v\(vout\)\s*=\s*(\S+)} $output -> vout] || ![string is double -strict $vout]} {
        error "ngspice gave no output voltage for the pump model"
    }
    return $vout
}

# Figures of the detector model measured as the benches define them:
# trip_rise and hyst where OUT crosses VDD/2 + 50 mV with VDD ramped 0 -> 1.5
# -> 0 V at 1 mV/ms, vdrop_on at the end of a 1.3 V hold on the way down with
# 12 Mohm on VLOAD (det_sweep), iq in nA at 1.2 V with VLOAD open (det_iq),
# and response in ms from a VDD step of 0.8 to 1.4 V in 1 ns (det_step takes
# 1 us) to VLOAD crossing half of VDD with 12 Mohm on it (det_step).
# The drop is measured across the switch in one measure, because each
# measure keeps seven digits and the difference of two node voltages near
# 1.3 V loses the drop of a few tens of uV.
# PARAMETERS overrides the model's defaults.
proc olitile::views::detector_model_figures {osdi parameters workdir} {
    variable detectorParameters
    if {[llength $parameters] % 2 != 0} {
        error "detector model parameters are not name value pairs: $parameters"
    }
    set card ".model det leveldet"
    dict for {name value} $parameters {
        if {$name ni $detectorParameters} {
            error "the detector model has no parameter $name"
        }
        olitile::sizing::numbers $name $value
        append card " $name=$value"
    }
    olitile::views::model_folder $osdi $workdir

    # The ramp takes 16,000 steps of 0.2 ms, so a trip reads to 0.2 mV.
    set handle [open [file join $workdir model.sp] w]
    puts $handle [join [list \
        "leveldet model: VDD ramped 0 -> 1.5 -> 0 V at 1 mV/ms, 12 Mohm load on VLOAD" \
        ".option gmin=1e-15" \
        $card \
        "Vdd VDD 0 pwl(0 0 1.5 1.5 1.6 1.5 1.8 1.3 1.9 1.3 3.2 0)" \
        "N1 VDD 0 OUT OUTB VLOAD det" \
        "Rload VLOAD 0 12meg" \
        "Bhalf half 0 V=0.5*v(vdd) + 0.05" \
        "Bdrop drop 0 V=v(vdd) - v(vload)" \
        "Vq VQ 0 pwl(0 0 1.2 1.2)" \
        "N2 VQ 0 OUTQ OUTBQ VLOADQ det" \
        "Vs VDDS 0 pwl(0 0.8 5m 0.8 5.000001m 1.4)" \
        "N3 VDDS 0 OUTS OUTBS VLOADS det" \
        "Rloads VLOADS 0 12meg" \
        "Bhalfs halfs 0 V=0.5*v(vdds)" \
        ".control" \
        "set num_threads=1" \
        "tran 0.2m 3.2 0 0.2m" \
        "meas tran t_rise when v(out)=v(half) rise=1" \
        "meas tran t_fall when v(out)=v(half) fall=1" \
        "meas tran trip_rise find v(vdd) at=t_rise" \
        "meas tran trip_fall find v(vdd) at=t_fall" \
        "meas tran vdrop_on find v(drop) at=1.899" \
        "meas tran i_q avg i(vq) from=1.5 to=1.9" \
        "let hyst = trip_rise - trip_fall" \
        "let iq = -i_q*1e9" \
        "echo \"hyst = \$&hyst\"" \
        "echo \"iq = \$&iq\"" \
        "tran 0.5u 10m 0 0.5u" \
        "meas tran t_on when v(vloads)=v(halfs) rise=1 from=5m" \
        "let response = (t_on - 5m)*1e3" \
        "echo \"response = \$&response\"" \
        ".endc" \
        ".end"] \n]
    close $handle

    lassign [olitile::views::model_run $workdir] failed output
    if {$failed} {
        error "ngspice could not run the detector model: [lindex [split [string trim $output] \n] end]"
    }
    if {[catch {olitile::sizing::bench_figures $output {trip_rise hyst vdrop_on iq response}} figures]} {
        error "the detector model run gave no figures: $figures"
    }
    return $figures
}

# Model figures against the extracted bench's, each within its tolerance.
# Returns pass and, for each figure, {bench model error pass}.
proc olitile::views::detector_compare {bench model} {
    variable detectorTolerances
    set result [dict create pass 1]
    dict for {name tolerance} $detectorTolerances {
        lassign $tolerance limit kind
        foreach {source figures} [list bench $bench model $model] {
            if {![dict exists $figures $name]} {
                error "no $name from the $source"
            }
        }
        set reference [dict get $bench $name]
        set value [dict get $model $name]
        olitile::sizing::numbers "bench $name" $reference "model $name" $value
        if {$kind eq "absolute"} {
            set error [expr {$value - $reference}]
            set pass [expr {abs($error) <= $limit}]
        } else {
            if {$reference <= 0} {
                error "bench $name $reference is not positive"
            }
            set error [expr {($value - $reference) / $reference}]
            set pass [expr {abs($error) <= $limit && $value > 0}]
        }
        dict set result $name [list $reference $value $error $pass]
        if {!$pass} {
            dict set result pass 0
        }
    }
    return $result
}
