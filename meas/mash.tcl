# Reading the modulator's output codes: recombination, sinc3 and SNDR
package require Tcl 8.6
package require math::fourier
package provide mashmeas 1.0

namespace eval mash {
    # 1 FS of the loop is 0.8 V differential
    variable full_scale_mv 800.0

    # a finite number as ngspice prints it (nan and inf are not)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Lines of a measurement file with their numbers, blank lines left out
proc mash::numbered_lines {path what} {
    if {![file exists $path]} {
        error "no $what file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number $line
        }
    }
    return $lines
}

# Codes as ngspice's wrdata writes them: a time column before every vector.
# Each row gives the six comparator outputs y1_0 y1_1 y2_0 y2_1 y2_2 y2_3.
# A level between 20% and 80% of vdd is an undecided code, and fails.
proc mash::read_codes {path vdd} {
    set rows {}
    foreach {number line} [mash::numbered_lines $path code] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {
            error "$path line $number: expected 12 columns, found [llength $fields]"
        }
        set bits {}
        foreach {time level} $fields {
            if {![regexp $mash::number $level] || ![regexp $mash::number $time]} {
                error "$path line $number: '$line' is not numeric"
            }
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error "$path line $number: a code at $level V is neither 0 nor 1"
            }
            lappend bits [expr {$level > 0.5 * $vdd ? 1 : 0}]
        }
        lappend rows $bits
    }
    if {[llength $rows] == 0} {
        error "$path holds no codes"
    }
    return $rows
}

# y1 = y1_0 + y1_1 - 1, y2 = y2_0 + ... + y2_3 - 2
proc mash::levels {row} {
    lassign $row b0 b1 b2 b3 b4 b5
    return [list [expr {$b0 + $b1 - 1}] [expr {$b2 + $b3 + $b4 + $b5 - 2}]]
}

# Cancellation filter y[n] = y1[n] + 2 (y2[n] - y2[n-1]). The first row only
# gives y2[n-1], so the result is one sample shorter than the codes.
proc mash::recombine {rows} {
    if {[llength $rows] < 2} {
        error "recombination needs at least two code rows"
    }
    set output {}
    lassign [mash::levels [lindex $rows 0]] y1 previous
    foreach row [lrange $rows 1 end] {
        lassign [mash::levels $row] y1 y2
        lappend output [expr {$y1 + 2 * ($y2 - $previous)}]
        set previous $y2
    }
    return $output
}

# Impulse response of ((1 - z^-L) / (1 - z^-1))^3, 3L - 2 taps, sum L^3
proc mash::sinc3_taps {length} {
    set box [lrepeat $length 1]
    set taps $box
    foreach pass {1 2} {
        set longer [lrepeat [expr {[llength $taps] + $length - 1}] 0]
        for {set i 0} {$i < [llength $taps]} {incr i} {
            for {set j 0} {$j < $length} {incr j} {
                lset longer [expr {$i + $j}] [expr {[lindex $longer [expr {$i + $j}]] + [lindex $taps $i]}]
            }
        }
        set taps $longer
    }
    return $taps
}

# Decimated sinc3 words, in FS, chronological, phased so that the last word
# ends on the last sample
proc mash::sinc3 {samples {length 16}} {
    set taps [mash::sinc3_taps $length]
    set span [llength $taps]
    set gain [expr {double($length) ** 3}]
    set count [llength $samples]
    if {$count < $span} {
        error "sinc3 of length $length needs $span samples, got $count"
    }
    set words {}
    for {set end [expr {$count - 1}]} {$end >= $span - 1} {incr end -$length} {
        set sum 0
        for {set k 0} {$k < $span} {incr k} {
            set sum [expr {$sum + [lindex $taps $k] * [lindex $samples [expr {$end - $k}]]}]
        }
        lappend words [expr {$sum / $gain}]
    }
    return [lreverse $words]
}

# DC reading: drop the settling samples, then average the last words
proc mash::dc_level {samples {settle 10} {words 8} {length 16}} {
    set kept [lrange $samples $settle end]
    set needed [expr {3 * $length - 2 + ($words - 1) * $length}]
    if {[llength $kept] < $needed} {
        error "a DC reading of $words words needs $needed samples after $settle settling ones, got [llength $kept]"
    }
    set all [mash::sinc3 $kept $length]
    set last [lrange $all end-[expr {$words - 1}] end]
    set sum 0.0
    foreach word $last {
        set sum [expr {$sum + $word}]
    }
    return [expr {$sum / $words}]
}

# Readings of a DC step record, its first half at one level and its second
# at the other
proc mash::step_levels {rows} {
    if {[llength $rows] % 2 != 0} {
        error "the step record holds [llength $rows] rows, not two equal halves"
    }
    set half [expr {[llength $rows] / 2}]
    set low [mash::dc_level [mash::recombine [lrange $rows 0 [expr {$half - 1}]]]]
    set high [mash::dc_level [mash::recombine [lrange $rows $half end]]]
    return [list $low $high]
}

# Gain error in percent from the readings at two DC inputs (in FS)
proc mash::gain_error_pct {low_input low_reading high_input high_reading} {
    if {$high_input == $low_input} {
        error "the two DC inputs are equal"
    }
    set slope [expr {($high_reading - $low_reading) / double($high_input - $low_input)}]
    return [expr {100.0 * ($slope - 1.0)}]
}

# Of several signed figures, the one farthest from zero
proc mash::worst {values} {
    if {[llength $values] == 0} {
        error "no figures to pick the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# DFT of a record under a periodic Hann window
proc mash::hann_dft {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set windowed {}
    set n 0
    foreach value $samples {
        lappend windowed [expr {$value * 0.5 * (1.0 - cos(2.0 * $pi * $n / $count))}]
        incr n
    }
    return [::math::fourier::dft $windowed]
}

# SNDR in dB of a coherent sine at bin `signal` over bins 2 .. band, with a
# periodic Hann window. The window spreads a coherent tone over the bin and
# its two neighbours, and DC over bins 0 and 1, so those are left out.
proc mash::sndr_db {samples signal band} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "SNDR needs a power-of-two record of at least 64 samples, got $count"
    }
    if {$signal < 3 || $signal > $band - 2 || $band >= $count / 2} {
        error "signal bin $signal does not lie inside the band 3 .. [expr {$band - 2}]"
    }
    set spectrum [mash::hann_dft $samples]

    set signal_power 0.0
    set noise_power 0.0
    for {set bin 2} {$bin <= $band} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]
        if {abs($bin - $signal) <= 1} {
            set signal_power [expr {$signal_power + $power}]
        } else {
            set noise_power [expr {$noise_power + $power}]
        }
    }
    if {$signal_power <= 0.0} {
        error "no signal at bin $signal"
    }
    if {$noise_power <= 0.0} {
        error "no noise in the band, so the SNDR is undefined"
    }
    return [expr {10.0 * log10($signal_power / $noise_power)}]
}

# Spectrum in dB of full scale, bins 0 .. count/2, with the same periodic
# Hann window: a full-scale sine reads 0 dB in its bin and its two
# neighbours together
proc mash::spectrum_db {samples} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "a spectrum needs a power-of-two record of at least 64 samples, got $count"
    }
    set spectrum [mash::hann_dft $samples]

    # a full-scale sine gives (count/4)^2 in its bin and a quarter of that
    # in each neighbour
    set reference [expr {1.5 * ($count / 4.0) ** 2}]
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        lappend result [expr {10.0 * log10(max($re * $re + $im * $im, 1e-30) / $reference)}]
    }
    return $result
}

# Waveforms as wrdata writes them: time, value, time, value ...
proc mash::read_waves {path columns} {
    set waves [lrepeat [expr {$columns + 1}] {}]
    foreach {number line} [mash::numbered_lines $path waveform] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $columns} {
            error "$path line $number: expected [expr {2 * $columns}] columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp $mash::number $field]} {
                error "$path line $number: '$field' is not numeric"
            }
        }
        lset waves 0 end+1 [lindex $fields 0]
        for {set column 0} {$column < $columns} {incr column} {
            lset waves [expr {$column + 1}] end+1 [lindex $fields [expr {2 * $column + 1}]]
        }
    }
    if {[llength [lindex $waves 0]] < 2} {
        error "$path holds no waveform"
    }
    return $waves
}

# Windows in which a clock is above a threshold, as {rise fall} times found
# by linear interpolation. A window still open at the end is dropped.
proc mash::windows {times clock threshold} {
    set windows {}
    set rise ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $clock [expr {$i - 1}]]
        set after [lindex $clock $i]
        if {($before < $threshold) == ($after < $threshold)} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set crossing [expr {$t0 + ($threshold - $before) * ($t1 - $t0) / ($after - $before)}]
        if {$after >= $threshold} {
            set rise $crossing
        } elseif {$rise ne ""} {
            lappend windows [list $rise $crossing]
            set rise ""
        }
    }
    return $windows
}

# Value of a waveform at a time, by linear interpolation
proc mash::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time from start until the waveform stays within tolerance of its value at
# end. A waveform that never leaves the band settles at once.
proc mash::settle_time {times values start end tolerance} {
    set final [mash::value_at $times $values $end]
    set last $start
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $start || $time > $end} {
            continue
        }
        if {abs([lindex $values $i] - $final) > $tolerance} {
            set last $time
            # the band is left between this point and the next
            if {$i + 1 < $count && [lindex $times [expr {$i + 1}]] <= $end} {
                set next [lindex $values [expr {$i + 1}]]
                set here [lindex $values $i]
                set edge [expr {$next > $final ? $final + $tolerance : $final - $tolerance}]
                if {abs($next - $final) <= $tolerance && $next != $here} {
                    set t1 [lindex $times [expr {$i + 1}]]
                    set last [expr {$time + ($edge - $here) * ($t1 - $time) / ($next - $here)}]
                }
            }
        }
    }
    return [expr {$last - $start}]
}

# Capacitances as "name value" lines; every name once, every value positive
proc mash::read_caps {path} {
    set caps {}
    foreach {number line} [mash::numbered_lines $path capacitance] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $mash::number [lindex $fields 1]] || [lindex $fields 1] <= 0} {
            error "$path line $number: '$line' is not a name and a positive capacitance"
        }
        if {[dict exists $caps [lindex $fields 0]]} {
            error "$path line $number: [lindex $fields 0] is given twice"
        }
        dict set caps {*}$fields
    }
    return $caps
}

# Error in percent of the ratio sum(top)/sum(bottom) against its target,
# the worse of the two sides
proc mash::ratio_error {caps top bottom target} {
    set errors {}
    foreach side {p n} {
        set numerator 0.0
        set denominator 0.0
        foreach name $top {
            if {![dict exists $caps $name$side]} {
                error "no capacitance $name$side"
            }
            set numerator [expr {$numerator + [dict get $caps $name$side]}]
        }
        foreach name $bottom {
            if {![dict exists $caps $name$side]} {
                error "no capacitance $name$side"
            }
            set denominator [expr {$denominator + [dict get $caps $name$side]}]
        }
        lappend errors [expr {100.0 * ($numerator / $denominator / $target - 1.0)}]
    }
    return [mash::worst $errors]
}
