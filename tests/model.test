# Tests of the model's driver: figures from block logs, and the loop in Icarus
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]

# run folders go to a scratch folder outside the tree, removed at the end
set scratch [exec mktemp -d]
set ::env(SIGNOFF_DIR) $scratch
set ::env(SIGNOFF_TEMP) 27

proc ideal {} {
    return {seed 1}
}

test figures-1 {name = number lines are read, other lines left} -body {
    blocks::figures "Circuit: x\nota1_gain_db_fast = 72.1\nv1_end = 2e-1\nnoise  =  3\n" deck
} -result {ota1_gain_db_fast 72.1 v1_end 2e-1}

test figures-2 {a value that is not a number fails} -body {
    blocks::figures "ota1_gain_db_fast = nan\n" deck
} -returnCodes error -match glob -result {*not a number*}

test figures-3 {a name printed twice fails} -body {
    blocks::figures "a = 1\na = 2\n" deck
} -returnCodes error -match glob -result {*printed twice*}

test figures-4 {an ngspice error line fails} -body {
    blocks::figures "Error: measure  booster_ugf  when(WHEN) : out of interval\na = 1\n" deck
} -returnCodes error -match glob -result {*booster_ugf*}

test figures-5 {a missing figure fails when it is asked for} -body {
    model::figure {a 1} ota1_beta
} -returnCodes error -match glob -result {*ota1_beta*}

test loop-1 {the ideal loop gives the plan's 68 dB at -6 dBFS} -body {
    lassign [model::sndr [ideal] fast [expr {10.0 ** (-6.0 / 20.0)}] 57 ideal] sndr resets
    list [expr {abs($sndr - 68.0) < 1.0}] $resets
} -result {1 0}

test loop-2 {the ideal loop reads DC levels of both signs within 0.02% FS} -body {
    set result {}
    foreach level {-0.5 0.3} {
        lassign [model::simulate [ideal] fast [lrepeat 300 $level] dc] rows
        lappend result [expr {abs([mash::dc_level [mash::recombine $rows] 96] - $level) < 2e-4}]
    }
    set result
} -result {1 1}

test loop-3 {a feedback capacitor 4% short costs more than 15 dB} -body {
    set short [concat [ideal] [list c_fbe [expr {0.96 * 24.0 / 90.0}]]]
    lassign [model::sndr $short fast [expr {10.0 ** (-6.0 / 20.0)}] 57 short] sndr
    expr {$sndr < 53.0}
} -result 1

test loop-4 {an overload of both signs sets off resets, a full-scale input none} -body {
    set result {}
    foreach level {1.5 -1.5 0.98 -0.98} {
        lassign [model::simulate [ideal] fast [lrepeat 200 $level] overload] rows resets
        lappend result [expr {$resets > 0}]
    }
    set result
} -result {1 1 0 0}

test loop-5 {an unknown parameter stops the model} -body {
    model::simulate {bogus 1} fast [lrepeat 10 0.0] bogus
} -returnCodes error -match glob -result {*unknown parameter bogus*}

cleanupTests
file delete -force $scratch
