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

# End of the power-up reset: the first fall of rst below the threshold
proc reset_end {times values threshold} {
    set high 0
    foreach time $times value $values {
        if {$value >= $threshold} {
            set high 1
        } elseif {$high} {
            return $time
        }
    }
    error "rst never falls in the record"
}

# The settling record: both integrators' sides, ph1, ph2, rst and vcm. Cycles
# count from the end of the power-up reset, whose length the drive sets, and
# the first five after it are left out while the loop recovers.
proc settle_record {} {
    set names {v1p v1n v2p v2n ph1 ph2 rst vcm}
    set waves [mash::read_waves [file join [environment SIGNOFF_DIR] settle.txt] [llength $names]]
    set record [dict create times [lindex $waves 0]]
    foreach name $names wave [lrange $waves 1 end] {
        dict set record $name $wave
    }
    set times [dict get $record times]
    set threshold [expr {[environment SIGNOFF_VDD] / 2.0}]

    set ph1 [mash::windows $times [dict get $record ph1] $threshold]
    if {[llength $ph1] < 2} {
        error "only [llength $ph1] ph1 windows in the record"
    }
    set period [expr {[lindex $ph1 1 0] - [lindex $ph1 0 0]}]
    set start [expr {[reset_end $times [dict get $record rst] $threshold] + 5 * $period}]
    foreach phase {ph1 ph2} {
        set kept {}
        foreach window [mash::windows $times [dict get $record $phase] $threshold] {
            if {[lindex $window 0] >= $start} {
                lappend kept $window
            }
        }
        if {[llength $kept] < 3} {
            error "only [llength $kept] $phase windows after the reset"
        }
        dict set record $phase $kept
    }
    return $record
}

# Difference of two waveforms on the same times
proc difference {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# What is left of an exponential approach at end, from its moves over the
# last two spans. A tail that does not shrink is noise or ringing, and
# counts its larger move.
proc remaining {times values end span} {
    set v0 [mash::value_at $times $values [expr {$end - 2 * $span}]]
    set v1 [mash::value_at $times $values [expr {$end - $span}]]
    set v2 [mash::value_at $times $values $end]
    set first [expr {$v1 - $v0}]
    set last [expr {$v2 - $v1}]
    if {$first * $last > 0 && abs($last) < abs($first)} {
        set ratio [expr {$last / $first}]
        return [expr {abs($last) * $ratio / (1.0 - $ratio)}]
    }
    return [expr {max(abs($first), abs($last))}]
}

# Index of the first sample from which every later one lies within tolerance
# of final; 0 when none leaves the band
proc settled_from {values final tolerance} {
    set first 0
    set index 0
    foreach value $values {
        incr index
        if {abs($value - $final) > $tolerance} {
            set first $index
        }
    }
    return $first
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

set bench [lindex $argv 0]
switch -- $bench {
    dcstep {
        # one record, its first half at -0.5 FS and its second at +0.5 FS
        lassign [mash::step_levels [codes codes.txt]] low high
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
        set record [settle_record]
        set times [dict get $record times]
        set v1 [difference [dict get $record v1p] [dict get $record v1n]]
        set v2 [difference [dict get $record v2p] [dict get $record v2n]]

        # OTA1: the ph2 window with the largest step of v1
        set largest ""
        foreach window [dict get $record ph2] {
            lassign $window rise fall
            set end [expr {$fall - 0.2e-9}]
            set step [expr {[mash::value_at $times $v1 $end] - [mash::value_at $times $v1 $rise]}]
            if {$largest eq "" || abs($step) > abs([lindex $largest 2])} {
                set largest [list $rise $end $step]
            }
        }
        lassign $largest rise end step
        figure step_mv [expr {1e3 * $step}]
        figure settle_ns [expr {1e9 * [mash::settle_time $times $v1 $rise $end [expr {1e-3 * abs($step)}]]}]

        # OTA2 in ph1: how far v2 ends from the value it held before the load
        set scale 0.0
        foreach window [dict get $record ph1] {
            set scale [expr {max($scale, abs([mash::value_at $times $v2 [expr {[lindex $window 0] - 0.3e-9}]]))}]
        }
        if {$scale == 0.0} {
            error "v2 is zero before every ph1 window"
        }
        set residual 0.0
        set settle 0.0
        foreach window [dict get $record ph1] {
            lassign $window rise fall
            set end [expr {$fall - 0.2e-9}]
            set held [mash::value_at $times $v2 [expr {$rise - 0.3e-9}]]
            set residual [expr {max($residual, abs([mash::value_at $times $v2 $end] - $held))}]
            set settle [expr {max($settle, [mash::settle_time $times $v2 $rise $end [expr {1e-3 * $scale}]])}]
        }
        figure v2_largest_mv [expr {1e3 * $scale}]
        figure v2_ph1_residual_pct [expr {100.0 * $residual / $scale}]
        figure v2_ph1_settle_ns [expr {1e9 * $settle}]

        # OTA2 in ph2: both sides against the rails, the common mode, and
        # the part of each step still to come when ph2 ends
        set high ""
        set low ""
        set common {}
        set residual 0.0
        set windows [dict get $record ph2]
        set index 0
        foreach time $times p [dict get $record v2p] n [dict get $record v2n] reference [dict get $record vcm] {
            while {$index < [llength $windows] && $time > [lindex $windows $index 1]} {
                incr index
            }
            if {$index == [llength $windows]} {
                break
            }
            if {$time < [lindex $windows $index 0]} {
                continue
            }
            set high [expr {$high eq "" ? max($p, $n) : max($high, $p, $n)}]
            set low [expr {$low eq "" ? min($p, $n) : min($low, $p, $n)}]
            lappend common [expr {($p + $n) / 2.0 - $reference}]
        }
        foreach window $windows {
            set residual [expr {max($residual, [remaining $times $v2 [expr {[lindex $window 1] - 0.2e-9}] 3e-9])}]
        }
        figure v2_high_v $high
        figure v2_low_v $low
        figure v2_cm_mv [expr {1e3 * [mash::worst $common]}]
        figure v2_ph2_residual_pct [expr {100.0 * $residual / $scale}]
    }
    power_up {
        # One row a cycle from the first rising clk edge with the supply in
        # range, so a row's index counts the cycles since then.
        set rows [codes codes.txt]
        lassign [mash::read_waves [file join [environment SIGNOFF_DIR] common.txt] 6] \
            times v1p v1n v2p v2n reference input
        if {[llength $times] != [llength $rows]} {
            error "[llength $rows] code rows against [llength $times] common-mode rows"
        }

        # common modes against their final values, the mean of the last 20
        # rows; the loop's codes ripple the common modes by a few mV a
        # cycle, so the record must end with no drift between the means of
        # its last two 10-row halves
        set wait 0
        foreach name {v1 v2} {
            set common {}
            foreach p [set ${name}p] n [set ${name}n] r $reference {
                lappend common [expr {($p + $n) / 2.0 - $r}]
            }
            set before [expr {[tcl::mathop::+ {*}[lrange $common end-19 end-10]] / 10.0}]
            set after [expr {[tcl::mathop::+ {*}[lrange $common end-9 end]] / 10.0}]
            set final [expr {($before + $after) / 2.0}]
            if {abs($after - $before) > 0.005} {
                error "$name's common mode still drifts by [format %.1f [expr {1e3 * ($after - $before)}]] mV between the last two 10-cycle means"
            }
            set cycles [settled_from $common $final 0.05]
            figure ${name}_cm_final_mv [expr {1e3 * $final}]
            figure ${name}_cm_cycles $cycles
            set wait [expr {max($wait, $cycles)}]
        }

        # codes: a word of an ideal sinc3 of length 16 ends on every cycle;
        # tracking starts after the last one that lies over 1% FS from the
        # input. y starts on row 1, because recombination needs y2 of the row
        # before.
        set y [mash::recombine $rows]
        set span [llength [mash::sinc3_taps 16]]
        if {[llength $y] < $span} {
            error "the record holds [llength $y] samples, fewer than one sinc3 word's $span"
        }
        set level [lindex $input end]
        set track $span
        for {set end [expr {$span - 1}]} {$end < [llength $y]} {incr end} {
            set word [lindex [mash::sinc3 [lrange $y [expr {$end - $span + 1}] $end]] 0]
            if {abs($word - $level) > 0.01} {
                set track [expr {$end + 2}]
            }
        }
        if {$track > [llength $y]} {
            error "the codes still miss the input by over 1% FS at the end of the record"
        }
        figure level_fs $word
        figure track_cycles $track
        figure wait_cycles [expr {max($wait, $track)}]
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
        error "usage: post.tcl dcstep|sine|offset|economy|ota1_settle|power_up|capratio"
    }
}
