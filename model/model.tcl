#!/usr/bin/env tclsh
# Behavioural model: block runs at the run's corner and sample, then the loop in Icarus
package require Tcl 8.6
set model_folder [file dirname [file normalize [info script]]]
source [file join $model_folder blocks.tcl]
source [file join $model_folder .. meas mash.tcl]

namespace eval model {
    variable folder $::model_folder
    variable root [file dirname $::model_folder]
    variable boltzmann 1.380649e-23
    variable full_scale 0.8
    variable periods {fast 100 economy 400}

    # One unit of each quantiser's input at its comparators, in volts: the
    # adders' x plates over all the capacitance on a comparator input
    # (40 fF of 310 fF for quantiser 1, 60 fF of 355 fF for quantiser 2,
    # the comparator's own input included), design values
    variable quantiser_unit {1 0.103 2 0.135}
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no block run printed $name"
    }
    return [dict get $figures $name]
}

# Every block run of the model, at the run's corner and mismatch sample
proc model::characterise {} {
    variable root
    variable folder
    set figures [dict create]

    file delete [file join [blocks::folder] caps.txt]
    blocks::run [file join $root bench capratio.sp]
    set caps [mash::read_caps [file join [blocks::folder] caps.txt]]
    foreach deck [lsort [glob -directory [file join $folder decks] *.sp]] {
        set figures [dict merge $figures [blocks::run $deck]]
    }
    return [list $caps $figures]
}

proc model::mean {a b} {
    return [expr {($a + $b) / 2.0}]
}

# Parameters of one mode, as "name value" lines for the model. Charge
# ratios are the mean of the two sides.
proc model::parameters {caps figures mode {noise 1}} {
    variable boltzmann
    variable full_scale
    variable quantiser_unit

    foreach name {s1 fbp fbe fbo i1 x2 v2 da db h i2} {
        set c($name) [expr {1e-12 * [model::mean [dict get $caps ${name}p] [dict get $caps ${name}n]]}]
    }
    foreach {name cap integrator} {a1 s1 i1 c_fbp fbp i1 c_fbe fbe i1 c_fbo fbo i1
                                   b_x2 x2 i2 b_v2 v2 i2 b_dac2a da i2 b_dac2b db i2 h h i2} {
        set ratio($name) [model::mean [expr {[dict get $caps ${cap}p] / [dict get $caps ${integrator}p]}] \
                                      [expr {[dict get $caps ${cap}n] / [dict get $caps ${integrator}n]}]]
    }
    set lines {}
    foreach name {a1 c_fbp c_fbe c_fbo b_x2 b_v2 b_dac2a b_dac2b h} {
        lappend lines $name $ratio($name)
    }

    # finite gain: charge conservation on the summing node gives
    # v[n+1] (1 + 1/(A beta)) = v[n] (1 + 1/A) + transfer, with the feedback
    # factor of the integrating phase that the noise deck measures
    foreach stage {1 2} {
        set beta [model::figure $figures ota${stage}_beta]
        set gain [expr {10.0 ** ([model::figure $figures ota${stage}_gain_db_$mode] / 20.0)}]
        set shortfall [expr {1.0 + 1.0 / ($gain * $beta)}]
        lappend lines pole$stage [expr {(1.0 + 1.0 / $gain) / $shortfall}] gain$stage [expr {1.0 / $shortfall}]
    }

    lappend lines settle1 [model::figure $figures ota1_residual_$mode]
    lappend lines settle2_sample [model::figure $figures ota2_ph1_residual_$mode]
    lappend lines settle2 [model::figure $figures ota2_ph2_residual_$mode]

    # Comparator offsets raise their thresholds; each is a separate draw,
    # so its sign only picks which sample gets which spread.
    foreach {name comparator stage} {offset1_low cmp1l 1 offset1_high cmp1h 1 offset2_0 cmp2a 2
                                     offset2_1 cmp2b 2 offset2_2 cmp2c 2 offset2_3 cmp2d 2} {
        lappend lines $name [expr {1e-3 * [model::figure $figures ${comparator}_offset_mv] / [dict get $quantiser_unit $stage]}]
    }

    # OTA1's offset reaches the input through every capacitor that is
    # reset and then joins the summing node
    set offset [expr {1e-3 * [model::figure $figures ota1_offset_mv_$mode] * ($c(s1) + $c(fbp) + $c(fbe)) / $c(s1)}]
    lappend lines input_offset [expr {$offset / $full_scale}]

    # Noise per cycle, differential: kT/C of every capacitor that samples
    # in ph1, and the noise of the OTA and its switches that the integrating
    # capacitor keeps at the end of ph2, from .noise of the integrating
    # phase. An estimate, since ngspice has no periodic noise analysis.
    # Stage 1's is referred to the input through a1, stage 2's stays on v2.
    set kt [expr {$boltzmann * ([blocks::environment SIGNOFF_TEMP] + 273.15)}]
    set sampled1 [expr {2.0 * $kt * ($c(s1) + $c(fbp) + $c(fbe)) / ($c(s1) ** 2)}]
    set ota1 [expr {(1e-6 * [model::figure $figures ota1_noise_ci_uv_$mode] / $ratio(a1)) ** 2}]
    set sampled2 [expr {2.0 * $kt * ($c(x2) + $c(v2)) / ($c(i2) ** 2)}]
    set ota2 [expr {(1e-6 * [model::figure $figures ota2_noise_ci_uv_$mode]) ** 2}]
    if {$noise} {
        lappend lines noise_x [expr {sqrt($sampled1 + $ota1) / $full_scale}]
        lappend lines noise_v2 [expr {sqrt($sampled2 + $ota2) / $full_scale}]
    } else {
        lappend lines noise_x 0 noise_v2 0
    }
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    lappend lines seed $seed
    return $lines
}

proc model::write_lines {path lines} {
    set handle [open $path w]
    foreach {name value} $lines {
        puts $handle "$name $value"
    }
    close $handle
}

# The model compiled once into the run folder
proc model::compile {} {
    variable folder
    set binary [file join [blocks::folder] model.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -o $binary [file join $folder mash_model.sv] [file join $folder model_tb.sv] 2>@1
    }
    return $binary
}

# Runs the model on one input a cycle (in FS) with the parameters of a
# mode; returns the code rows, the number of overload resets and the cycles
# at which they started
proc model::simulate {parameters mode inputs name} {
    variable periods
    set folder [blocks::folder]
    set params [file join $folder $name.params]
    model::write_lines $params $parameters
    set stimulus [file join $folder $name.stimulus]
    set handle [open $stimulus w]
    puts $handle [join $inputs \n]
    close $handle
    set codes [file join $folder $name.codes]
    set log [exec vvp -n [model::compile] +params=$params +stimulus=$stimulus +codes=$codes +period=[dict get $periods $mode] 2>@1]
    if {![regexp -line {^cycles = (\d+)$} $log -> cycles] || $cycles != [llength $inputs]} {
        error "$name: the model ran [expr {[info exists cycles] ? $cycles : 0}] of [llength $inputs] cycles"
    }
    regexp -line {^resets = (\d+)$} $log -> resets
    set starts {}
    foreach {- cycle} [regexp -all -line -inline {^reset_at = (\d+)$} $log] {
        lappend starts $cycle
    }
    set rows {}
    set handle [open $codes]
    foreach line [split [string trim [read $handle]] \n] {
        lappend rows [split $line]
    }
    close $handle
    return [list $rows $resets $starts]
}

# A coherent sine of amplitude in FS: settle cycles, then 4096 kept
proc model::sine {amplitude bin {settle 96} {length 4096}} {
    set inputs {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $settle + $length + 1} {incr n} {
        lappend inputs [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $length)}]
    }
    return $inputs
}

# SNDR in the band (bins 2 to 128 of 4096); with a spectrum file, the
# spectrum of the same record as bin, frequency and dB of full scale
proc model::sndr {parameters mode amplitude bin name {spectrum ""}} {
    variable periods
    lassign [model::simulate $parameters $mode [model::sine $amplitude $bin] $name] rows resets
    set output [lrange [mash::recombine $rows] end-4095 end]
    if {$spectrum ne ""} {
        set handle [open [file join [blocks::folder] $spectrum] w]
        puts $handle "# bin frequency_Hz dBFS ($mode mode, [format %.1f [expr {20.0 * log10($amplitude)}]] dBFS sine in bin $bin)"
        set step [expr {1e9 / [dict get $periods $mode] / 4096.0}]
        set index 0
        foreach level [mash::spectrum_db $output] {
            puts $handle [format "%d %.1f %.2f" $index [expr {$index * $step}] $level]
            incr index
        }
        close $handle
    }
    return [list [mash::sndr_db $output $bin 128] $resets]
}

proc model::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The -6 dBFS sine of the SNDR rows sits in bin 57 of 4096 (139 kHz in
# fast mode), below a third of the band, so its third harmonic lies out
# of band as in the transistor record
proc model::sndr_rows {} {
    lassign [model::characterise] caps figures
    dict for {name value} $figures {
        model::print $name $value
    }
    foreach mode {fast economy} {
        set parameters [model::parameters $caps $figures $mode]
        model::write_lines [file join [blocks::folder] params_$mode.txt] $parameters
        lassign [model::sndr $parameters $mode [expr {10.0 ** (-6.0 / 20.0)}] 57 sine_$mode spectrum_$mode.txt] sndr resets
        model::print sndr_${mode}_db $sndr
        model::print resets_$mode $resets
    }
    model::print block_cpu_s [blocks::cpu]
}

# The transistors' DC step (rows after the power-up reset, the first half
# at -0.5 FS), run through the noiseless model with the same inputs and
# the same reading. Returns the model's two levels.
proc model::dc_step {rows} {
    lassign [model::characterise] caps figures
    set parameters [model::parameters $caps $figures fast 0]
    set half [expr {[llength $rows] / 2}]
    set inputs [concat [lrepeat $half -0.5] [lrepeat $half 0.5]]
    lassign [model::simulate $parameters fast $inputs step] model_rows
    return [mash::step_levels $model_rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        sndr {
            model::sndr_rows
        }
        dcstep {
            # after the transistors' own reading of the same record
            set rows [mash::read_codes [file join [blocks::folder] codes.txt] [blocks::environment SIGNOFF_VDD]]
            lassign [mash::step_levels $rows] low high
            lassign [model::dc_step $rows] model_low model_high
            model::print model_low_fs $model_low
            model::print model_high_fs $model_high
            model::print model_error_pct_fs [mash::worst [list [expr {100.0 * ($model_low - $low)}] [expr {100.0 * ($model_high - $high)}]]]
            model::print block_cpu_s [blocks::cpu]
        }
        default {
            error "usage: model.tcl sndr|dcstep"
        }
    }
}
