# Compiles and runs the logic testbench in Icarus, then checks its two figures
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
    set scratch 0
} else {
    set work [exec mktemp -d]
    set scratch 1
}

proc finish {code} {
    global work scratch
    if {$scratch} {
        file delete -force $work
    }
    exit $code
}

# compile
set sources [concat [lsort [glob rtl/*.sv]] model/mash_model.sv bench/logic_tb.sv]
if {[catch {exec iverilog -g2012 -s logic_tb -o [file join $work logic_tb.vvp] {*}$sources 2>@1} message]} {
    puts stderr "logic_tb: compilation failed\n$message"
    finish 1
}

# run
cd $work
set failed [catch {exec vvp -n logic_tb.vvp 2>@1} output]
puts $output
if {$failed} {
    puts stderr "logic_tb: the simulation failed"
    finish 1
}

foreach figure {failures unknown_after_reset} {
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        puts stderr "logic_tb: no $figure line"
        finish 1
    }
}
finish 0
