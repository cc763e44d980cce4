#!/usr/bin/env tclsh
# Datasheet plots (doc/*.png) from a sign-off run's outputs and the model's records, through gnuplot
#
#   tclsh doc/plots.tcl SIGNOFF_FOLDER RECORDS_FOLDER
#
# SIGNOFF_FOLDER is a whole run of signoff/mash.toml (build/signoff/mash),
# RECORDS_FOLDER the parent of the records' folders (build/signoff).
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas mash.tcl]

if {[llength $argv] != 2} {
    error "usage: plots.tcl SIGNOFF_FOLDER RECORDS_FOLDER"
}
lassign $argv run records
set work [file join [file dirname $run] plots]
file mkdir $work

proc need {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    return $path
}

proc write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc plot {name script} {
    set path [file join $::work $name.gp]
    set png [file join $::here $name.png]
    write $path [concat [list "set terminal pngcairo size 640,400 font 'sans,10'" "set output '$png'" "set grid"] $script]
    exec gnuplot $path 2>@1
    puts "wrote $png"
}

# Transistor spectrum at tt: the sine bench's 512 samples after settling
set rows [mash::read_codes [need [file join $run spec sine tt codes.txt]] 1.8]
set samples [lrange [mash::recombine $rows] 31 end]
set lines {}
set index 0
foreach level [mash::spectrum_db [lrange $samples 0 511]] {
    if {$index > 0} {
        lappend lines [format "%.1f %.2f" [expr {$index * 1e7 / 512.0}] $level]
    }
    incr index
}
write [file join $work spectrum_transistors.dat] $lines
plot spectrum_transistors [list \
    "set title 'Whole circuit in transistors, tt, fast mode, -6 dBFS sine, 512 samples'" \
    "set logscale x" "set xlabel 'frequency (Hz)'" "set ylabel 'dBFS'" "set yrange \[-140:10\]" \
    "set arrow from 312500, graph 0 to 312500, graph 1 nohead dt 2" \
    "plot '[file join $work spectrum_transistors.dat]' using 1:2 with lines notitle"]

# Model spectra at tt, both modes
set model [need [file join $run spec model tt]]
plot spectrum_model [list \
    "set title 'Model at tt, -6 dBFS sine, 4096 samples'" \
    "set logscale x" "set xlabel 'frequency (Hz)'" "set ylabel 'dBFS'" "set yrange \[-160:10\]" \
    "plot '[need [file join $model spectrum_fast.txt]]' using 2:3 with lines title 'fast (10 MHz)', \
          '[need [file join $model spectrum_economy.txt]]' using 2:3 with lines title 'economy (2.5 MHz)'"]

# SNDR against amplitude, model, both modes, three frequencies
set table [need [file join $records records.sim.amplitude spec amplitude tt amplitude.txt]]
set curves {}
foreach mode {fast economy} {
    foreach bin {13 57 101} {
        set lines {}
        set handle [open $table]
        foreach line [split [read $handle] \n] {
            if {[llength $line] == 5 && [lindex $line 0] eq $mode && [lindex $line 1] == $bin} {
                lappend lines "[lindex $line 2] [lindex $line 3]"
            }
        }
        close $handle
        write [file join $work sndr_${mode}_$bin.dat] $lines
        lappend curves "'[file join $work sndr_${mode}_$bin.dat]' using 1:2 with linespoints title '$mode, bin $bin'"
    }
}
plot sndr_amplitude [list \
    "set title 'Model at tt: SNDR against input amplitude (bins 13, 57, 101 of 4096)'" \
    "set xlabel 'input (dBFS)'" "set ylabel 'SNDR (dB)'" "set key left top" \
    "plot [join $curves {, }]"]

# DC transfer error, model with the mismatch samples' offsets
set curves {}
foreach folder [lsort [glob -directory [file join $records records.sim.dcsweep spec dcsweep] -type d *]] {
    set table [need [file join $folder dcsweep.txt]]
    foreach mode {fast economy} {
        set lines {}
        set handle [open $table]
        foreach line [split [read $handle] \n] {
            if {[llength $line] == 4 && [lindex $line 0] eq $mode} {
                lappend lines "[lindex $line 1] [expr {100.0 * ([lindex $line 2] - [lindex $line 1])}]"
            }
        }
        close $handle
        set data [file join $work dc_[file tail $folder]_$mode.dat]
        write $data $lines
        lappend curves "'$data' using 1:2 with lines notitle"
    }
}
plot dc_transfer [list \
    "set title 'Model at tt: DC reading minus input, both modes, 8 mismatch samples'" \
    "set xlabel 'input (FS)'" "set ylabel 'error (% FS)'" \
    "plot [join $curves {, }]"]

# OTA1 loop gain at tt, both modes, with the bench's margin curve (180
# degrees plus the phase), which reads the phase margin at the 0 dB
# crossing; drawn from 1 MHz, around the crossings
set curves {}
set margins {}
foreach eco {0 1} mode {fast economy} {
    set table [need [file join $run spec ota1_ac tt_eco_$eco loop_gain.txt]]
    set lines {}
    set handle [open $table]
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line frequency gain - phase
        set margin NaN
        if {$frequency >= 1e6} {
            set margin [expr {180.0 + $phase}]
        }
        lappend lines "$frequency $gain $margin"
    }
    close $handle
    write [file join $work loop_$mode.dat] $lines
    lappend curves "'[file join $work loop_$mode.dat]' using 1:2 with lines title '$mode, loop gain'"
    lappend margins "'[file join $work loop_$mode.dat]' using 1:3 axes x1y2 with lines dt 2 title '$mode, 180 + phase'"
}
plot ota1_loop [list \
    "set title 'OTA1 differential loop, integrating phase, tt, extracted'" \
    "set logscale x" "set xlabel 'frequency (Hz)'" "set ylabel 'loop gain (dB)'" \
    "set y2label '180 + phase (deg)'" "set y2tics" "set yrange \[-40:100\]" "set y2range \[0:180\]" \
    "plot [join [concat $curves $margins] {, }]"]
