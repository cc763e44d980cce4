# Takes rtl/ through OpenROAD-flow-scripts on sky130hd and reports slack and
# routing violations. Usage: tclsh flow/logic_flow.tcl ?work_folder?

set root [file dirname [file dirname [file normalize [info script]]]]

# work folder: an argument, $SIGNOFF_DIR, or a scratch folder removed at the end
set scratch 0
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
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

proc fail {message} {
    puts stderr "logic_flow: $message"
    finish 1
}

foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists env($variable)] || ![file isdirectory $env($variable)]} {
        fail "$variable does not name a folder"
    }
}
set pdk_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# the flow's own folder and the sources stay clean; the tree's build/ is a run folder
proc inside {path folder} {
    return [expr {[string first "[file normalize $folder]/" "$path/"] == 0}]
}
if {[inside $work $env(FLOW_HOME)] || ([inside $work $root] && ![inside $work [file join $root build]])} {
    fail "the work folder $work lies inside $env(FLOW_HOME) or the sources"
}
file mkdir $work

# design configuration
set config [file join $work config.mk]
set handle [open $config w]
puts $handle [join [list \
    "export DESIGN_NAME = mash_logic" \
    "export DESIGN_NICKNAME = mash_logic" \
    "export PLATFORM = sky130hd" \
    "export VERILOG_FILES = [lsort [glob [file join $root rtl *.sv]]]" \
    "export SYNTH_HDL_FRONTEND = slang" \
    "export SDC_FILE = [file join $root flow mash_logic.sdc]" \
    "export CORE_UTILIZATION = 40" \
    "export PLACE_DENSITY = 0.65" \
    "export CORNERS = slow fast" \
    "export SLOW_LIB_FILES = [file join $pdk_lib sky130_fd_sc_hd__ss_100C_1v60.lib]" \
    "export FAST_LIB_FILES = [file join $pdk_lib sky130_fd_sc_hd__ff_n40C_1v95.lib]" \
    "export HOLD_SLACK_MARGIN = 0.2" \
    "export POST_FINAL_REPORT_TCL = [file join $root flow corner_slack.tcl]"] \n]
close $handle

# flow
set start [clock seconds]
set log [file join $work flow.log]
set failed [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish >& $log
}]
set minutes [expr {([clock seconds] - $start) / 60.0}]
if {$failed} {
    catch {puts stderr [exec tail -n 30 $log]}
    fail "the flow failed after [format %.1f $minutes] minutes, see $log"
}
puts "flow_minutes = [format %.1f $minutes]"

set reports [file join $work reports sky130hd mash_logic base]
set logs [file join $work logs sky130hd mash_logic base]

proc read_text {path} {
    if {![file exists $path]} {
        fail "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# slack of each corner, the worst of every path group's setup and hold
set text [read_text [file join $reports 6_corner_slack.rpt]]
foreach corner {slow fast} {
    set worst ""
    foreach check {setup hold} {
        if {![regexp "corner $corner $check\n(.*?)(\ncorner |\$)" $text -> section]} {
            fail "no $check slack of the $corner corner in the corner report"
        }
        set slacks [regexp -all -inline -line {^\S+\s+(-?[0-9]+\.[0-9]+)\s*$} $section]
        if {[llength $slacks] == 0} {
            fail "no path group with $check slack at the $corner corner"
        }
        foreach {line slack} $slacks {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    puts "slack_${corner}_ns = [format %.3f $worst]"
}

# violations left by the detailed router
set text [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $text]
if {[llength $counts] == 0} {
    fail "no violation count in the detailed-route log"
}
puts "route_violations = [lindex $counts end]"

finish 0
