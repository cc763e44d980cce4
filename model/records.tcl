#!/usr/bin/env tclsh
# Long records of the model, too long for CI: run by `make records`
set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval records {}

proc records::table {name header rows} {
    set handle [open [file join [blocks::folder] $name] w]
    puts $handle "# $header"
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# A DC input held for settle + reading cycles: the sinc3 reading of its
# last 8 words, and the resets on the way
proc records::dc {parameters mode level name {cycles 300}} {
    lassign [model::simulate $parameters $mode [lrepeat $cycles $level] $name] rows resets
    return [list [mash::dc_level [mash::recombine $rows] 96] $resets]
}

# SNDR against amplitude up to 0 dBFS at three frequencies, both modes
proc records::amplitude {caps figures} {
    set rows {}
    set worst_resets 0
    foreach mode {fast economy} {
        set parameters [model::parameters $caps $figures $mode]
        set peak -1e9
        foreach bin {13 57 101} {
            foreach dbfs {-60 -40 -30 -20 -12 -9 -6 -4 -3 -2 -1 -0.5 0} {
                lassign [model::sndr $parameters $mode [expr {10.0 ** ($dbfs / 20.0)}] $bin amplitude] sndr resets
                lappend rows [format "%-8s %4d %6.1f %7.2f %3d" $mode $bin $dbfs $sndr $resets]
                set peak [expr {max($peak, $sndr)}]
                set worst_resets [expr {max($worst_resets, $resets)}]
            }
        }
        model::print peak_sndr_${mode}_db $peak
    }
    records::table amplitude.txt "mode bin dBFS SNDR_dB resets" $rows
    model::print sine_resets_max $worst_resets
}

# DC transfer from -0.98 to +0.98 FS, both modes, counting resets
proc records::dcsweep {caps figures} {
    set rows {}
    foreach mode {fast economy} {
        set parameters [model::parameters $caps $figures $mode]
        set total 0
        set worst 0.0
        for {set step -49} {$step <= 49} {incr step} {
            set level [expr {0.02 * $step}]
            lassign [records::dc $parameters $mode $level dcsweep] reading resets
            lappend rows [format "%-8s %6.2f %9.5f %3d" $mode $level $reading $resets]
            incr total $resets
            set worst [expr {abs($reading - $level) > abs($worst) ? $reading - $level : $worst}]
        }
        model::print dc_resets_$mode $total
        model::print dc_error_${mode}_pct_fs [expr {100.0 * $worst}]
    }
    records::table dcsweep.txt "mode input_FS reading_FS resets" $rows
}

# Overload beyond full scale, then back to 0.5 FS: resets while it lasts,
# none after, and the reading of the level after recovery
proc records::overload {caps figures} {
    set rows {}
    foreach mode {fast economy} {
        set parameters [model::parameters $caps $figures $mode]
        foreach level {1.2 -1.2 1.5 -1.5} {
            set back [expr {$level > 0 ? 0.5 : -0.5}]
            set inputs [concat [lrepeat 96 $back] [lrepeat 200 $level] [lrepeat 300 $back]]
            lassign [model::simulate $parameters $mode $inputs overload] codes resets cycles
            # resets that start after the overload has ended, in cycles after its end
            set late {}
            foreach cycle $cycles {
                if {$cycle > 296} {
                    lappend late [expr {$cycle - 296}]
                }
            }
            set reading [mash::dc_level [mash::recombine [lrange $codes 296 end]] 96]
            lappend rows [format "%-8s %5.2f %3d %9.5f %s" $mode $level $resets $reading [expr {[llength $late] ? [join $late ,] : "none"}]]
            set case ${mode}_[expr {$level > 0 ? "pos" : "neg"}][string map {. _} [expr {abs($level)}]]
            model::print overload_resets_$case $resets
            model::print late_resets_$case [llength $late]
            model::print last_reset_after_${case}_cycles [expr {[llength $late] ? [lindex $late end] : 0}]
            model::print recovery_error_${case}_pct_fs [expr {100.0 * ($reading - $back)}]
        }
    }
    records::table overload.txt "mode overload_FS resets reading_after_FS cycles_after_the_overload_at_which_a_reset_started" $rows
}

# Economy mode on the DC step of the gain row, against fast mode
proc records::economy {caps figures} {
    foreach mode {fast economy} {
        set parameters [model::parameters $caps $figures $mode 0]
        lassign [model::simulate $parameters $mode [concat [lrepeat 171 -0.5] [lrepeat 171 0.5]] step_$mode] rows
        lassign [mash::step_levels $rows] low high
        model::print step_low_${mode}_fs $low
        model::print step_high_${mode}_fs $high
        model::print gain_error_${mode}_pct [mash::gain_error_pct -0.5 $low 0.5 $high]
    }
}

set record [lindex $argv 0]
if {$record ni {amplitude dcsweep overload economy}} {
    error "usage: records.tcl amplitude|dcsweep|overload|economy"
}
lassign [model::characterise] caps figures
records::$record $caps $figures
model::print block_cpu_s [blocks::cpu]
