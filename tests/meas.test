# Tests of the measurement code of the whole-circuit benches
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas mash.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# First-order delta-sigma bit stream of a DC input, as a known sequence
proc modulated {level count} {
    set state 0.0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {$state >= 0 ? 1 : -1}]
        lappend bits $bit
        set state [expr {$state + $level - $bit}]
    }
    return $bits
}

test codes-1 {three rows recombine to a known answer} -body {
    mash::recombine [mash::read_codes [file join $cases codes_three_rows.txt] 1.8]
} -result {3 -5}

test codes-2 {a missing column fails with its line} -body {
    mash::read_codes [file join $cases codes_missing_column.txt] 1.8
} -returnCodes error -match glob -result {*line 2: expected 12 columns, found 11}

test codes-3 {a mid-rail level fails} -body {
    mash::read_codes [file join $cases codes_mid_level.txt] 1.8
} -returnCodes error -match glob -result {*neither 0 nor 1}

test codes-4 {text in place of a level fails} -body {
    mash::read_codes [file join $cases codes_text.txt] 1.8
} -returnCodes error -match glob -result {*not numeric}

test codes-5 {an empty file fails} -body {
    mash::read_codes [file join $cases codes_empty.txt] 1.8
} -returnCodes error -match glob -result {*holds no codes}

test codes-6 {a missing file fails} -body {
    mash::read_codes [file join $cases no_such_file.txt] 1.8
} -returnCodes error -match glob -result {no code file*}

test codes-7 {one row is too short to recombine} -body {
    mash::recombine {{1 0 1 1 0 0}}
} -returnCodes error -match glob -result {*at least two*}

test levels-1 {thermometer sums} -body {
    list [mash::levels {0 0 0 0 0 0}] [mash::levels {1 1 1 1 1 1}] [mash::levels {1 0 1 1 0 0}]
} -result {{-1 -2} {1 2} {0 0}}

test recombine-1 {the second stage weighs twice, as a difference} -body {
    # y1 stays 0 while y2 steps 0, 1, 1, -1
    mash::recombine {{1 0 1 1 0 0} {1 0 1 1 1 0} {1 0 1 1 1 0} {1 0 1 0 0 0}}
} -result {2 0 -4}

test sinc3-1 {taps of length 4} -body {
    mash::sinc3_taps 4
} -result {1 3 6 10 12 12 10 6 3 1}

test sinc3-2 {taps of length 16 sum to 4096 over 46 taps} -body {
    set taps [mash::sinc3_taps 16]
    list [llength $taps] [tcl::mathop::+ {*}$taps]
} -result {46 4096}

test sinc3-3 {a constant reads exactly} -body {
    mash::dc_level [lrepeat 170 0.375]
} -result 0.375

test sinc3-4 {the last word ends on the last sample} -body {
    # a step in the final sample moves only the last word, by 1/4096
    set samples [lrepeat 170 0]
    lset samples end 4096
    lindex [mash::sinc3 $samples] end
} -result 1.0

test sinc3-5 {a modulated DC level reads within 0.05% FS} -body {
    set level [mash::dc_level [modulated 0.3 170]]
    near $level 0.3 5e-4
} -result 1

test sinc3-6 {a negative level keeps its sign} -body {
    set level [mash::dc_level [modulated -0.5 170]]
    near $level -0.5 5e-4
} -result 1

test sinc3-7 {too short a record fails} -body {
    mash::dc_level [lrepeat 150 0]
} -returnCodes error -match glob -result {*needs 158 samples*}

# Code rows whose y1 carries a bit stream and whose y2 stays at 0
proc rows_of {bits} {
    set rows {}
    foreach bit $bits {
        lappend rows [expr {$bit > 0 ? {1 1 1 1 0 0} : {0 0 1 1 0 0}}]
    }
    return $rows
}

test step-1 {a step record reads both halves, low half first} -body {
    set rows [concat [rows_of [modulated -0.5 171]] [rows_of [modulated 0.25 171]]]
    lassign [mash::step_levels $rows] low high
    list [near $low -0.5 5e-4] [near $high 0.25 5e-4]
} -result {1 1}

test step-2 {an odd number of rows fails} -body {
    mash::step_levels [rows_of [modulated 0.1 343]]
} -returnCodes error -match glob -result {*not two equal halves*}

test gain-1 {known gain error} -body {
    format %.4f [mash::gain_error_pct -0.5 -0.499 0.5 0.503]
} -result 0.2000

test gain-2 {swapped inputs give the same gain} -body {
    format %.4f [mash::gain_error_pct 0.5 0.503 -0.5 -0.499]
} -result 0.2000

test gain-3 {equal inputs fail} -body {
    mash::gain_error_pct 0.5 0.1 0.5 0.2
} -returnCodes error -result {the two DC inputs are equal}

test worst-1 {the larger magnitude wins, in both orders} -body {
    list [mash::worst {0.1 -0.3}] [mash::worst {-0.3 0.1}] [mash::worst {0.2 -0.1}] [mash::worst {-0.1 0.2}]
} -result {-0.3 -0.3 0.2 0.2}

test worst-2 {no figures fail} -body {
    mash::worst {}
} -returnCodes error -match glob -result {no figures*}

proc tones {count pairs} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude phase} $pairs {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

test sndr-1 {a spur 40 dB down reads 40 dB} -body {
    format %.2f [mash::sndr_db [tones 512 {7 0.5 0.3 12 0.005 1.1}] 7 16]
} -result 40.00

test sndr-2 {half the spur reads 6 dB better} -body {
    format %.2f [mash::sndr_db [tones 512 {7 0.5 0.3 12 0.0025 1.1}] 7 16]
} -result 46.02

test sndr-3 {a spur beyond the band does not count} -body {
    format %.2f [mash::sndr_db [tones 512 {7 0.5 0.3 12 0.005 1.1 40 0.1 0.0}] 7 16]
} -result 40.00

test sndr-4 {DC does not count} -body {
    set samples {}
    foreach value [tones 512 {7 0.5 0.3 12 0.005 1.1}] {
        lappend samples [expr {$value + 0.2}]
    }
    format %.2f [mash::sndr_db $samples 7 16]
} -result 40.00

test sndr-5 {two spurs add their power} -body {
    format %.2f [mash::sndr_db [tones 512 {7 0.5 0.3 12 0.005 1.1 4 0.005 0.2}] 7 16]
} -result 36.99

test sndr-6 {a record that is not a power of two fails} -body {
    mash::sndr_db [tones 500 {7 0.5 0}] 7 16
} -returnCodes error -match glob -result {*power-of-two*}

test sndr-7 {a signal outside the band fails} -body {
    mash::sndr_db [tones 512 {20 0.5 0}] 20 16
} -returnCodes error -match glob -result {*does not lie inside*}

test spectrum-1 {a -6 dBFS sine reads -6 dB over its bin and neighbours} -body {
    set spectrum [mash::spectrum_db [tones 512 {7 0.5 0.3}]]
    set power 0.0
    foreach bin {6 7 8} {
        set power [expr {$power + 10.0 ** ([lindex $spectrum $bin] / 10.0)}]
    }
    format %.2f [expr {10.0 * log10($power)}]
} -result -6.02

test spectrum-2 {a full-scale tone at another bin reads 0 dB, a spur 40 dB lower} -body {
    set spectrum [mash::spectrum_db [tones 512 {12 1.0 0.0 30 0.01 0.4}]]
    list [format %.1f [lindex $spectrum 12]] [format %.1f [expr {[lindex $spectrum 30] - [lindex $spectrum 12]}]]
} -result {-1.8 -40.0}

test spectrum-3 {a record that is not a power of two fails} -body {
    mash::spectrum_db [tones 100 {7 0.5 0}]
} -returnCodes error -match glob -result {*power-of-two*}

test sndr-8 {a clean tone reads far above any limit} -body {
    expr {[mash::sndr_db [tones 512 {7 0.5 0}] 7 16] > 150}
} -result 1

# A first-order step response sampled every 0.1 ns, tau = 5 ns
proc step_response {tau height} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        lappend values [expr {$height * (1.0 - exp(-$time / $tau))}]
    }
    return [list $times $values]
}

test settle-1 {0.1% settling takes ln 1000 time constants} -body {
    lassign [step_response 5e-9 0.4] times values
    set time [mash::settle_time $times $values 0 120e-9 4e-4]
    expr {abs($time - 5e-9 * log(1000)) < 0.01e-9}
} -result 1

test settle-2 {twice the time constant takes twice as long} -body {
    lassign [step_response 2.5e-9 0.4] times values
    lassign [step_response 5e-9 0.4] times2 values2
    set short [mash::settle_time $times $values 0 120e-9 4e-4]
    set long [mash::settle_time $times2 $values2 0 120e-9 4e-4]
    expr {abs($long / $short - 2.0) < 0.05}
} -result 1

test settle-3 {a falling step settles like a rising one} -body {
    lassign [step_response 5e-9 0.4] times values
    lassign [step_response 5e-9 -0.4] times falling
    expr {abs([mash::settle_time $times $values 0 120e-9 4e-4] - [mash::settle_time $times $falling 0 120e-9 4e-4]) < 1e-12}
} -result 1

test windows-1 {high windows of a clock, and an open one dropped} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set clock {0 0 1 1 0 0 1 1 1}
    mash::windows $times $clock 0.5
} -result {{1.5 3.5}}

test windows-2 {an inverted clock gives the other windows} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set clock {1 1 0 0 1 1 0 0 1}
    mash::windows $times $clock 0.5
} -result {{3.5 5.5}}

test waves-1 {a waveform file with a missing column fails} -body {
    mash::read_waves [file join $cases codes_missing_column.txt] 6
} -returnCodes error -match glob -result {*line 2: expected 12 columns, found 11}

test waves-2 {a time outside the waveform fails} -body {
    mash::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the waveform}

test caps-1 {the (1+h) ratio of exact units, and the worse side} -body {
    set caps {i2p 4.4 hp 4.3 i2n 4.4 hn 4.31}
    format %.4f [mash::ratio_error $caps {i2 h} {i2} 1.977]
} -result 0.1288

test caps-2 {the worse side wins in both orders} -body {
    set first [mash::ratio_error {s1p 1.8 i1p 9.0 s1n 1.81 i1n 9.0} s1 i1 0.2]
    set second [mash::ratio_error {s1p 1.81 i1p 9.0 s1n 1.8 i1n 9.0} s1 i1 0.2]
    list [format %.4f $first] [format %.4f $second]
} -result {0.5556 0.5556}

test caps-3 {a short side reads negative} -body {
    format %.4f [mash::ratio_error {s1p 1.79 i1p 9.0 s1n 1.8 i1n 9.0} s1 i1 0.2]
} -result -0.5556

test caps-4 {a missing capacitance fails} -body {
    mash::ratio_error {s1p 1.8 i1p 9.0} s1 i1 0.2
} -returnCodes error -result {no capacitance s1n}

test caps-5 {a garbled line fails} -body {
    mash::read_caps [file join $cases caps_garbled.txt]
} -returnCodes error -match glob -result {*line 2:*not a name and a positive capacitance}

cleanupTests
