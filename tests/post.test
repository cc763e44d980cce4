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

# settle.txt: 30 periods of 100 ns; the clock is high from 52 to 108 ns of
# each period, and the waveform moves to a new level with tau = 5 ns at each
# rise. The largest step falls after the first 25 periods.
proc write_settle {path tau} {
    set handle [open $path w]
    set level 0.0
    set previous 0.0
    set start 0.0
    for {set i 0} {$i <= 30000} {incr i} {
        set time [expr {$i * 1e-10}]
        set phase [expr {$i % 1000}]
        set period [expr {$i / 1000}]
        if {$phase == 520} {
            set previous [expr {$level}]
            set level [expr {$period == 27 ? 0.4 : 0.1 * (($period % 2) ? 1 : -1)}]
            set start $time
        }
        set clock [expr {($phase >= 520 && $phase < 1080) || $phase < 80 ? 1.8 : 0.0}]
        set value [expr {$level + ($previous - $level) * exp(-($time - $start) / $tau)}]
        puts $handle [format "%.10e %.9e %.10e %.3f" $time $value $time $clock]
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

cleanupTests
file delete -force $scratch
