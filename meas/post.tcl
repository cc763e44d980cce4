#!/usr/bin/env tclsh
# Figures of the whole-circuit benches from the codes their decks wrote
set here [file dirname [file normalize [info script]]]
source [file join $here mash.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc codes {name} {
    set folder [environment SIGNOFF_DIR]
    return [mash::read_codes [file join $folder $name] [environment SIGNOFF_VDD]]
}

# Waveform and clock of settle.txt, and the clock's high windows after the
# first 25 periods, which hold the power-up reset and its settling
proc settle_record {} {
    lassign [mash::read_waves [file join [environment SIGNOFF_DIR] settle.txt] 2] times values clock
    set all [mash::windows $times $clock [expr {[environment SIGNOFF_VDD] / 2.0}]]
    if {[llength $all] < 27} {
        error "only [llength $all] clock windows in the record"
    }
    set skip [expr {25 * ([lindex $all 1 0] - [lindex $all 0 0])}]
    set windows {}
    foreach window $all {
        if {[lindex $window 0] >= $skip} {
            lappend windows $window
        }
    }
    return [list $times $values $windows]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

set bench [lindex $argv 0]
switch -- $bench {
    dcstep {
        # one record, its first half at -0.5 FS and its second at +0.5 FS
        set rows [codes codes.txt]
        set half [expr {[llength $rows] / 2}]
        if {[llength $rows] % 2 != 0} {
            error "the step record holds [llength $rows] rows, not two equal halves"
        }
        set low [mash::dc_level [mash::recombine [lrange $rows 0 [expr {$half - 1}]]]]
        set high [mash::dc_level [mash::recombine [lrange $rows $half end]]]
        figure low_fs $low
        figure high_fs $high
        figure gain_error_pct [mash::gain_error_pct -0.5 $low 0.5 $high]
    }
    sine {
        # 32 settling cycles, then 512 for the spectrum; the sine sits in bin 7
        set samples [lrange [mash::recombine [codes codes.txt]] 31 end]
        if {[llength $samples] < 512} {
            error "the sine record holds [llength $samples] samples after settling, not 512"
        }
        figure sndr_db [mash::sndr_db [lrange $samples 0 511] 7 16]
    }
    offset {
        set level [mash::dc_level [mash::recombine [codes codes.txt]]]
        figure offset_mv [expr {$level * $mash::full_scale_mv}]
    }
    economy {
        # the economy run of the power bench converts a DC input
        set level [mash::dc_level [mash::recombine [codes codes_economy.txt]]]
        lassign [mash::read_waves [file join [environment SIGNOFF_DIR] input_economy.txt] 1] times input
        figure economy_level_fs $level
        figure economy_error_pct_fs [expr {100.0 * ($level - [lindex $input end])}]
    }
    ota1_settle {
        # the ph2 window with the largest step of v1, after the reset cycles
        lassign [settle_record] times v1 windows
        set largest ""
        foreach window $windows {
            lassign $window rise fall
            set end [expr {$fall - 0.2e-9}]
            set step [expr {[mash::value_at $times $v1 $end] - [mash::value_at $times $v1 $rise]}]
            if {$largest eq "" || abs($step) > abs([lindex $largest 2])} {
                set largest [list $rise $end $step]
            }
        }
        if {$largest eq ""} {
            error "no ph2 window after the reset"
        }
        lassign $largest rise end step
        figure step_mv [expr {1e3 * $step}]
        figure settle_ns [expr {1e9 * [mash::settle_time $times $v1 $rise $end [expr {1e-3 * abs($step)}]]}]
    }
    ota2_settle {
        # every ph1 window: how far v2 ends from the value it held before the load
        lassign [settle_record] times v2 clock_windows
        set windows {}
        set scale 0.0
        foreach window $clock_windows {
            lassign $window rise fall
            set held [mash::value_at $times $v2 [expr {$rise - 0.3e-9}]]
            set scale [expr {max($scale, abs($held))}]
            lappend windows [list $rise [expr {$fall - 0.2e-9}] $held]
        }
        if {[llength $windows] == 0 || $scale == 0.0} {
            error "no ph1 window with a held v2 after the reset"
        }
        set residual 0.0
        set settle 0.0
        foreach window $windows {
            lassign $window rise end held
            set residual [expr {max($residual, abs([mash::value_at $times $v2 $end] - $held))}]
            set settle [expr {max($settle, [mash::settle_time $times $v2 $rise $end [expr {1e-3 * $scale}]])}]
        }
        figure v2_peak_mv [expr {1e3 * $scale}]
        figure residual_pct [expr {100.0 * $residual / $scale}]
        figure settle_ns [expr {1e9 * $settle}]
    }
    capratio {
        # capacitances in pF from charge transfer, as the deck wrote them
        set caps [mash::read_caps [file join [environment SIGNOFF_DIR] caps.txt]]
        figure ratio_error_pct [mash::ratio_error $caps {i2 h} {i2} 1.977]
        set trio {}
        foreach side {p n} {
            foreach {a b} {fbp fbe fbp fbo fbe fbo} {
                lappend trio [expr {100.0 * ([dict get $caps $a$side] / [dict get $caps $b$side] - 1.0)}]
            }
        }
        figure fb_trio_error_pct [mash::worst $trio]
        set fb_s1 {}
        foreach fb {fbp fbe fbo} {
            lappend fb_s1 [mash::ratio_error $caps $fb s1 [expr {4.0 / 3.0}]]
        }
        figure fb_s1_error_pct [mash::worst $fb_s1]
        figure dac2_i2_error_pct [mash::worst [list [mash::ratio_error $caps da i2 1.5] [mash::ratio_error $caps db i2 1.5]]]
        figure v2_dac2_error_pct [mash::worst [list [mash::ratio_error $caps v2 da 2.5] [mash::ratio_error $caps v2 db 2.5]]]
        figure s1_i1_error_pct [mash::ratio_error $caps s1 i1 0.2]
        figure x2_i2_error_pct [mash::ratio_error $caps x2 i2 0.75]
    }
    default {
        error "usage: post.tcl dcstep|sine|offset|economy|ota1_settle|ota2_settle|capratio"
    }
}
