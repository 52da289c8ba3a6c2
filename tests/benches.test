package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl olitile.tcl]
set config [file join $root signoff olitile.toml]
set work [file join $root build test benches]
file mkdir $work

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs ngspice on run.sp in FOLDER and returns its output. HOME names the
# folder of signoff's .spiceinit, without which a rerun does not match
# signoff's own run.
proc run_folder {folder home} {
    set here [pwd]
    cd $folder
    set failed [catch {exec env HOME=$home ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed in $folder: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# MISMATCH SAMPLE OF DET_SWEEP
# signoff numbers the samples of --seed S as S*10000 + 1, 2 and so on, and a
# single sample cannot be asked for. The sample's deck is therefore made from
# the plain run at the same corner, by turning mismatch on and setting the
# seed, which are the only lines in which signoff's sample decks differ.

proc sample_deck {text seed} {
    set switches [regsub -all -line {^\.param MC_MM_SWITCH=0$} $text {.param MC_MM_SWITCH=1} text]
    set seeds [regsub -line {^\.option seed=1(\s)} $text ".option seed=$seed\\1" text]
    if {$switches != 2 || $seeds != 1} {
        error "the run deck has $switches mismatch switches and $seeds seed lines, not 2 and 1"
    }
    return $text
}

proc sweep_sample {seed} {
    global config work
    set out [file join $work sweep]
    file delete -force $out
    if {[catch {exec signoff sim $config det_sweep --corner ss --at temp=-10 --samples 0 -j 1 --out $out 2>@1} output]} {
        error "signoff sim det_sweep failed: [lindex [split [string trim $output] \n] end]"
    }
    set plain [file join $out spec det_sweep ss_temp_-10.0]
    set folder [file join $out spec det_sweep sample_$seed]
    file mkdir $folder
    file copy [file join $plain cells.spice] $folder
    write_text [file join $folder run.sp] [sample_deck [read_text [file join $plain run.sp]] $seed]
    olitile::sizing::bench_figures [run_folder $folder [file join $out spice]] {hyst trip_shift}
}

# At ss -10 C this sample once read a hysteresis of 0 mV, because OUT fell
# back 0.1 ms after it rose. It reads 174 mV at half the time step.
test benches-sweep-1 {det_sweep sample 47110019 at ss -10 C has a hysteresis above 50 mV} -body {
    set figures [sweep_sample 47110019]
    puts "sample 47110019: hyst [dict get $figures hyst] V, trip_shift [dict get $figures trip_shift] mV"
    expr {[dict get $figures hyst] > 0.05}
} -result 1

# LOAD SINK OF FRONTEND_LOAD
# The bench's own sink line is run in a small deck, on an open switch whose
# storage node falls, and connected at 1.2 V.

proc sink_figures {} {
    global root work
    set bench [read_text [file join $root benches frontend_load.sp]]
    if {![regexp -line {^Bload VLOAD 0 .*$} $bench sink]} {
        error "frontend_load has no sink line Bload VLOAD 0"
    }
    set connected [string map {Bload Bhigh VLOAD VHIGH} $sink]
    set deck [read_text [file join $root tests cases load_sink.sp]]
    set deck [string map [list "\n.control\n" "\n$sink\n$connected\n\n.control\n"] $deck]
    set folder [file join $work sink]
    file mkdir $folder
    write_text [file join $folder run.sp] $deck
    olitile::sizing::bench_figures [run_folder $folder $folder] {vload_min i_high}
}

test benches-sink-1 {the sink holds a disconnected VLOAD within 1 mV of 0 V} -body {
    set figures [sink_figures]
    puts "sink: VLOAD at least [dict get $figures vload_min] V"
    expr {[dict get $figures vload_min] > -1e-3}
} -result 1

test benches-sink-2 {the sink draws 100 nA at 1.2 V} -body {
    expr {abs([dict get [sink_figures] i_high] - 100e-9) < 0.1e-9}
} -result 1
