# Tests of the bench post-processing, on records with known answers
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root meas post.tcl]

# run folders go to a scratch folder outside the tree, removed at the end
set scratch [exec mktemp -d]
tcltest::configure -tmpdir $scratch

# A folder that stands in for a bench run
proc run_folder {} {
    set folder [file join [tcltest::temporaryDirectory] run[clock clicks]]
    file mkdir $folder
    return $folder
}

proc post_run {folder bench} {
    global post
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    return [exec [info nameofexecutable] $post $bench 2>@1]
}

proc figure_of {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Code rows of a first-order modulator of a DC level in y1, y2 held at 0
proc write_codes {path level count} {
    set handle [open $path w]
    set state 0.0
    for {set n 0} {$n < $count} {incr n} {
        if {$state >= 0.5} {
            set bits {1 1}
            set y 1
        } elseif {$state >= -0.5} {
            set bits {1 0}
            set y 0
        } else {
            set bits {0 0}
            set y -1
        }
        set state [expr {$state + $level - $y}]
        set row {}
        foreach bit [concat $bits {1 1 0 0}] {
            lappend row [expr {$n * 1e-7}] [expr {$bit * 1.8}]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

# Levels that repeat within 16 samples read exactly through the sinc3.
# Both levels in one file, one after the other
proc write_step {path low high count} {
    write_codes $path.low $low $count
    write_codes $path.high $high $count
    set handle [open $path w]
    foreach part {low high} {
        set part_handle [open $path.$part]
        puts -nonewline $handle [read $part_handle]
        close $part_handle
        file delete $path.$part
    }
    close $handle
}

test post-1 {dcstep reads a known gain error} -body {
    set folder [run_folder]
    write_step [file join $folder codes.txt] -0.5 0.5625 171
    format %.4f [figure_of [post_run $folder dcstep] gain_error_pct]
} -cleanup {file delete -force $folder} -result 6.2500

test post-1b {dcstep with the levels the other way round reads the opposite slope} -body {
    set folder [run_folder]
    write_step [file join $folder codes.txt] 0.5625 -0.5 171
    format %.4f [figure_of [post_run $folder dcstep] gain_error_pct]
} -cleanup {file delete -force $folder} -result -206.2500

test post-2 {dcstep fails without its code record} -body {
    set folder [run_folder]
    post_run $folder dcstep
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*no code file*codes.txt*}

test post-2b {dcstep fails on a record with one row too many} -body {
    set folder [run_folder]
    write_codes [file join $folder codes.txt] -0.5 343
    post_run $folder dcstep
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*not two equal halves*}

test post-3 {offset reads a known level in millivolts} -body {
    set folder [run_folder]
    write_codes [file join $folder codes.txt] -0.0625 171
    format %.3f [figure_of [post_run $folder offset] offset_mv]
} -cleanup {file delete -force $folder} -result -50.000

# settle.txt: 30 periods of 100 ns at 0.2 ns, with the columns v1p v1n v2p
# v2n ph1 ph2 rst vcm. ph1 is high from 10 to 50 ns of each period, ph2 from
# 52 to 108 ns, and rst until the given period. At each ph2 rise v1 moves to
# a new level with tau, largest at period peak. At 67 ns v2 moves to its own
# level with tau2; each ph1 pulls v2 40% towards zero, and it recovers with
# 5 ns. v2's common mode is 50 mV low in ph1 of period 26 and 30 mV high from
# 90 to 100 ns of the same period.
proc v2_level {period} {
    return [expr {$period == 27 ? 0.5 : 0.2 * (($period % 2) ? 1 : -1)}]
}

proc v2_at {time tau2} {
    set period [expr {int(floor($time / 100e-9 + 1e-9))}]
    set offset [expr {$time - $period * 100e-9}]
    set owner [expr {$offset < 67e-9 ? $period - 1 : $period}]
    set moved [expr {$time - ($owner * 100e-9 + 67e-9)}]
    set v2 [expr {[v2_level $owner] + ([v2_level [expr {$owner - 1}]] - [v2_level $owner]) * exp(-$moved / $tau2)}]
    if {$offset >= 10e-9 && $offset < 50e-9} {
        set v2 [expr {$v2 * (1.0 - 0.4 * exp(-($offset - 10e-9) / 5e-9))}]
    }
    return $v2
}

proc write_settle {path tau {tau2 5e-9} {reset 20} {peak 27}} {
    set handle [open $path w]
    set level 0.0
    set previous 0.0
    set start 0.0
    for {set i 0} {$i <= 15000} {incr i} {
        set time [expr {$i * 2e-10}]
        set phase [expr {$i % 500}]
        set period [expr {$i / 500}]
        if {$phase == 260} {
            set previous $level
            set level [expr {$period == $peak ? 0.4 : 0.1 * (($period % 2) ? 1 : -1)}]
            set start $time
        }
        set v1 [expr {$level + ($previous - $level) * exp(-($time - $start) / $tau)}]
        set v2 [v2_at $time $tau2]
        set common 0.0
        if {$period == 26 && $phase >= 50 && $phase < 250} {
            set common -0.05
        }
        if {$period == 26 && $phase >= 450} {
            set common 0.03
        }

        set ph1 [expr {$phase >= 50 && $phase < 250 ? 1.8 : 0.0}]
        set ph2 [expr {$phase >= 260 || $phase < 40 ? 1.8 : 0.0}]
        set rst [expr {$period < $reset ? 1.8 : 0.0}]
        set row {}
        foreach value [list [expr {0.9 + $v1 / 2}] [expr {0.9 - $v1 / 2}] \
                [expr {0.9 + $common + $v2 / 2}] [expr {0.9 + $common - $v2 / 2}] $ph1 $ph2 $rst 0.9] {
            lappend row [format %.10e $time] [format %.9e $value]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

test post-4 {ota1_settle finds the largest step and its 0.1% time} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9
    set output [post_run $folder ota1_settle]
    list [format %.0f [figure_of $output step_mv]] [expr {abs([figure_of $output settle_ns] - 5 * log(1000)) < 0.2}]
} -cleanup {file delete -force $folder} -result {500 1}

test post-5 {a waveform with twice the time constant settles twice as late} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 2.5e-9
    set short [figure_of [post_run $folder ota1_settle] settle_ns]
    write_settle [file join $folder settle.txt] 5e-9
    set long [figure_of [post_run $folder ota1_settle] settle_ns]
    expr {abs($long / $short - 2.0) < 0.05}
} -cleanup {file delete -force $folder} -result 1

test post-5a {the record starts five periods after the reset, wherever it ends} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9 5e-9 10 17
    set early [figure_of [post_run $folder ota1_settle] step_mv]
    write_settle [file join $folder settle.txt] 5e-9 5e-9 20 17
    set late [figure_of [post_run $folder ota1_settle] step_mv]
    list [format %.0f $early] [format %.0f $late]
} -cleanup {file delete -force $folder} -result {500 200}

# The ph1 windows after the reset run from 9.9 to 49.9 ns of periods 25 to
# 29 (crossings between samples), so v2 is held at 9.6 ns and read at 49.7 ns.
# The largest ph2 step is 0.7 V, 40.65 ns before the window's last point.
test post-5b {ota1_settle reads v2 in both phases} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9
    set output [post_run $folder ota1_settle]
    set scale 0.0
    set residual 0.0
    for {set period 25} {$period < 30} {incr period} {
        set held [v2_at [expr {$period * 100e-9 + 9.6e-9}] 5e-9]
        set end [v2_at [expr {$period * 100e-9 + 49.7e-9}] 5e-9]
        set scale [expr {max($scale, abs($held))}]
        set residual [expr {max($residual, abs($end - $held))}]
    }
    set ph1 [expr {100.0 * $residual / $scale}]
    set ph2 [expr {100.0 * 0.7 * exp(-40.65 / 5.0) / $scale}]
    list [expr {abs([figure_of $output v2_largest_mv] - 1e3 * $scale) < 0.01}] \
        [expr {abs([figure_of $output v2_ph1_residual_pct] / $ph1 - 1.0) < 0.02}] \
        [expr {abs([figure_of $output v2_ph2_residual_pct] / $ph2 - 1.0) < 0.02}] \
        [format %.3f [figure_of $output v2_high_v]] [format %.3f [figure_of $output v2_low_v]] \
        [format %.1f [figure_of $output v2_cm_mv]]
} -cleanup {file delete -force $folder} -result {1 1 1 1.150 0.650 30.0}

test post-5c {a slower second integrator leaves more than twice the ph2 residual} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9 5e-9
    set fast [figure_of [post_run $folder ota1_settle] v2_ph2_residual_pct]
    write_settle [file join $folder settle.txt] 5e-9 10e-9
    set slow [figure_of [post_run $folder ota1_settle] v2_ph2_residual_pct]
    set expected [expr {100.0 * 0.7 * exp(-40.65 / 10.0) / 0.5}]
    list [expr {$slow > 2 * $fast}] [expr {abs($slow / $expected - 1.0) < 0.05}]
} -cleanup {file delete -force $folder} -result {1 1}

test post-5d {ota1_settle fails on a record without its last column} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9
    set handle [open [file join $folder settle.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open [file join $folder settle.txt] w]
    foreach line $lines {
        puts $handle [join [lrange [regexp -all -inline {\S+} $line] 0 end-2] " "]
    }
    close $handle
    post_run $folder ota1_settle
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*expected 16 columns, found 14*}

test post-5e {ota1_settle fails on a garbled value} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9
    set handle [open [file join $folder settle.txt] a]
    puts $handle "3.0002e-06 nan 3.0002e-06 0.9 3.0002e-06 0.9 3.0002e-06 0.9 3.0002e-06 0 3.0002e-06 0 3.0002e-06 0 3.0002e-06 0.9"
    close $handle
    post_run $folder ota1_settle
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*'nan' is not numeric*}

test post-5f {ota1_settle fails when the reset never ends} -body {
    set folder [run_folder]
    write_settle [file join $folder settle.txt] 5e-9 5e-9 40
    post_run $folder ota1_settle
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*rst never falls*}

test post-5g {ota1_settle fails without a settle record} -body {
    set folder [run_folder]
    post_run $folder ota1_settle
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*no waveform file*settle.txt*}

test post-6 {an unknown bench fails} -body {
    set folder [run_folder]
    post_run $folder nosuchbench
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*usage*}

test post-7 {capratio of exact units} -body {
    set folder [run_folder]
    set handle [open [file join $folder caps.txt] w]
    foreach {name units} {s1 18 fbp 24 fbe 24 fbo 24 i1 90 x2 3.3 v2 16.5 da 6.6 db 6.6 h 4.3 i2 4.4} {
        foreach side {p n} {
            puts $handle "$name$side [expr {$units * 0.1}]"
        }
    }
    close $handle
    set output [post_run $folder capratio]
    list [format %.4f [figure_of $output ratio_error_pct]] [format %.4f [figure_of $output fb_trio_error_pct]] [expr {abs([figure_of $output dac2_i2_error_pct]) < 1e-9}]
} -cleanup {file delete -force $folder} -result {0.0138 0.0000 1}

test post-8 {capratio picks the worse side of the feedback trio} -body {
    set folder [run_folder]
    set handle [open [file join $folder caps.txt] w]
    foreach {name units} {s1 18 fbp 24 fbe 24 fbo 24 i1 90 x2 3.3 v2 16.5 da 6.6 db 6.6 h 4.3 i2 4.4} {
        foreach side {p n} {
            set value [expr {$units * 0.1}]
            if {$name eq "fbo" && $side eq "n"} {
                set value [expr {$value * 1.001}]
            }
            puts $handle "$name$side $value"
        }
    }
    close $handle
    format %.4f [figure_of [post_run $folder capratio] fb_trio_error_pct]
} -cleanup {file delete -force $folder} -result -0.0999

# caps.txt as the capratio deck writes it, from unit counts and one
# relative error a capacitor side
proc write_caps {folder errors} {
    set handle [open [file join $folder caps.txt] w]
    foreach {name units} {s1 18 fbp 24 fbe 24 fbo 24 i1 90 x2 3.3 v2 16.5 da 6.6 db 6.6 h 4.3 i2 4.4} {
        foreach side {p n} {
            set value [expr {$units * 0.1}]
            if {[dict exists $errors $name$side]} {
                set value [expr {$value * (1.0 + [dict get $errors $name$side])}]
            }
            puts $handle "$name$side $value"
        }
    }
    close $handle
}

test post-9 {capratio reads each ratio of known errors, sign included} -body {
    set folder [run_folder]
    write_caps $folder {s1n -0.003 dap 0.01 x2p 0.002 hn 0.02 v2n -0.004 fben 0.0004}
    set output [post_run $folder capratio]
    set figures {}
    foreach name {ratio_error_pct fb_trio_error_pct fb_s1_error_pct dac2_i2_error_pct v2_dac2_error_pct s1_i1_error_pct x2_i2_error_pct} {
        lappend figures [format %.4f [figure_of $output $name]]
    }
    set figures
} -cleanup {file delete -force $folder} -result {1.0024 0.0400 0.3410 1.0000 -0.9901 -0.3000 0.2000}

test post-10 {capratio fails on a capacitance of the wrong sign} -body {
    set folder [run_folder]
    write_caps $folder {hp -2.0}
    post_run $folder capratio
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*not a name and a positive capacitance*}

test post-11 {capratio fails without its record} -body {
    set folder [run_folder]
    post_run $folder capratio
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*no capacitance file*}

# A power-up record: y1 = y2 = 0 for the first `bad` rows, then a first-order
# modulator of 0.25 FS, whose words read 0.25 exactly; the common modes of v1
# and v2 sit 0.2 and 0.8 V low before rows cm1 and cm2 and at +0 and +10 mV
# after them; `drift` volts are added to v2 over the last 20 rows.
proc write_power_up {folder count bad cm1 cm2 {drift 0.0}} {
    set handle [open [file join $folder codes.txt] w]
    set state 0.0
    for {set n 0} {$n < $count} {incr n} {
        if {$n < $bad} {
            set bits {1 0}
        } else {
            if {$state >= 0.5} {
                set bits {1 1}
                set y 1
            } else {
                set bits {1 0}
                set y 0
            }
            set state [expr {$state + 0.25 - $y}]
        }
        set row {}
        foreach bit [concat $bits {1 1 0 0}] {
            lappend row [expr {$n * 1e-7}] [expr {$bit * 1.8}]
        }
        puts $handle [join $row " "]
    }
    close $handle
    set handle [open [file join $folder common.txt] w]
    for {set n 0} {$n < $count} {incr n} {
        set v1 [expr {$n < $cm1 ? 0.7 : 0.9}]
        set v2 [expr {$n < $cm2 ? 0.1 : 0.91}]
        if {$n >= $count - 20} {
            set v2 [expr {$v2 + $drift * ($n - $count + 20) / 19.0}]
        }
        set row {}
        foreach value [list $v1 $v1 $v2 $v2 0.9 0.25] {
            lappend row [expr {$n * 1e-7}] $value
        }
        puts $handle [join $row " "]
    }
    close $handle
}

proc power_up_figures {folder} {
    set output [post_run $folder power_up]
    set figures {}
    foreach name {v1_cm_cycles v2_cm_cycles v2_cm_final_mv track_cycles wait_cycles level_fs} {
        lappend figures [format %.4g [figure_of $output $name]]
    }
    return $figures
}

test post-12 {power_up counts the cycles until each common mode is within 50 mV of its final value} -body {
    set folder [run_folder]
    write_power_up $folder 200 0 37 61
    power_up_figures $folder
} -cleanup {file delete -force $folder} -result {37 61 10 46 61 0.25}

test post-12b {power_up: codes that stay wrong 40 rows longer track 40 cycles later} -body {
    set folder [run_folder]
    write_power_up $folder 200 40 0 0
    set early [figure_of [post_run $folder power_up] track_cycles]
    write_power_up $folder 200 80 0 0
    set late [figure_of [post_run $folder power_up] track_cycles]
    list [expr {$early > 41 && $early <= 40 + 46}] [expr {$late - $early}]
} -cleanup {file delete -force $folder} -result {1 40}

test post-12c {power_up fails when the codes never track} -body {
    set folder [run_folder]
    write_power_up $folder 200 190 0 0
    post_run $folder power_up
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*still miss the input*}

test post-12d {power_up fails when a common mode still moves at the end} -body {
    set folder [run_folder]
    write_power_up $folder 200 0 0 0 0.02
    post_run $folder power_up
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*v2's common mode still drifts by 10.5 mV*}

test post-12e {power_up fails when the two records differ in length} -body {
    set folder [run_folder]
    write_power_up $folder 200 0 0 0
    set handle [open [file join $folder codes.txt] a]
    puts $handle [join [lrepeat 12 0] " "]
    close $handle
    post_run $folder power_up
} -cleanup {file delete -force $folder} -returnCodes error -match glob -result {*201 code rows against 200*}

cleanupTests
file delete -force $scratch
