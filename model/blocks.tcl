# Block runs of the model: each deck through the run's header and netlist
package require Tcl 8.6

namespace eval blocks {
    variable logs {}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The run folder that signoff gives the bench
proc blocks::folder {} {
    return [blocks::environment SIGNOFF_DIR]
}

# ngspice reads .spiceinit from the folder it starts in
proc blocks::spiceinit {folder} {
    set path [file join $folder .spiceinit]
    if {![file exists $path]} {
        set handle [open $path w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $handle
    }
}

# The corner's header. A deck bench's folder has none of its own (its
# script runs after the deck), so there the header is what signoff put
# ahead of the cells in the deck it ran.
proc blocks::header {} {
    set header [blocks::environment SIGNOFF_HEADER]
    if {[file exists $header]} {
        return $header
    }
    set folder [blocks::folder]
    set deck [file join $folder run.sp]
    if {![file exists $deck]} {
        error "neither $header nor $deck exists"
    }
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 1} {
        error "$deck has no '.include cells.spice' line to end the header"
    }
    set header [file join $folder model_header.spice]
    set handle [open $header w]
    puts $handle [join [lrange $lines 1 [expr {$end - 1}]] \n]
    close $handle
    return $header
}

# Figures that a log prints as "name = number". A name printed twice, a
# value that is not a number, or an ngspice error fails the run.
proc blocks::figures {log deck} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR)\y} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "$deck: ngspice: [string trim $line]"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            if {![regexp $blocks::number $value]} {
                error "$deck: $name = $value is not a number"
            }
            if {[dict exists $figures $name]} {
                error "$deck: $name printed twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Runs one deck with the corner's models and the listed cells, its
# parameters set to the given values; tag names the run's files. The deck's
# own includes of circuit files are dropped, since the netlist brings those
# cells (extracted where drawn). Returns its figures.
proc blocks::run {deck {parameters {}} {tag ""}} {
    set folder [blocks::folder]
    set header [blocks::header]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    blocks::spiceinit $folder

    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set name [file rootname [file tail $deck]]$tag
    set run [file join $folder $name.sp]
    set out [open $run w]
    puts $out [lindex $lines 0]
    puts $out ".include \"$header\""
    puts $out ".include \"$netlist\""
    foreach {parameter value} $parameters {
        puts $out ".param $parameter=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\S*circuit/} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> parameter] && [dict exists $parameters $parameter]} {
            continue
        }
        puts $out $line
    }
    close $out

    set log [file join $folder $name.log]
    lappend blocks::logs $log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $run > $log 2>@1} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "$name: ngspice failed ($message); see $log"
    }
    return [blocks::figures $text $name]
}

# CPU seconds of every block run so far, from the analysis times their
# logs report
proc blocks::cpu {} {
    set total 0.0
    foreach log $blocks::logs {
        set handle [open $log]
        foreach line [split [read $handle] \n] {
            if {[regexp {Total analysis time.*=\s*([0-9.eE+-]+)} $line -> seconds]} {
                set total [expr {$total + $seconds}]
            }
        }
        close $handle
    }
    return $total
}

# Tried by hand: tclsh model/blocks.tcl DECK... prints every figure
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach deck $argv {
        dict for {name value} [blocks::run $deck] {
            puts "$name = $value"
        }
    }
}
