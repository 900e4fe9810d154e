#!/usr/bin/env tclsh
# SAR controller through the stock OpenROAD flow, prints slack and routing violations

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set root [pwd]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
if {[auto_execok make] eq ""} {
    fail "make is not on PATH"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs

# Every output of the flow goes under WORK_HOME, so the installed flow stays untouched.
set flow_args [list -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$orfs NUM_CORES=2]

# settings as the flow sees them
set names {OPENROAD_EXE RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES SAR_SDC_FILE}
if {[catch {exec make -s {*}$flow_args {*}[lmap name $names {string cat print- $name}] 2>@1} printed]} {
    fail "the flow's settings could not be read: $printed"
}
foreach name $names {
    if {![regexp -line "^$name: (.+)$" $printed -> value]} {
        fail "the flow has no $name"
    }
    set setting($name) [string trim $value]
}

# synthesis to detailed routing
set start [clock seconds]
run_logged [file join $work flow.log] make {*}$flow_args route
set routed [file join $setting(RESULTS_DIR) 5_route.odb]
if {![file exists $routed]} {
    fail "no $routed after the flow"
}

# routing violations
set route_log [read_text [file join $setting(LOG_DIR) 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {![llength $counts]} {
    fail "no violation count in the detailed routing log"
}
set violations [lindex $counts end]
set listed [regexp -all -line {^\s*violation type:} [read_text [file join $setting(REPORTS_DIR) 5_route_drc.rpt]]]
if {$listed != $violations} {
    fail "the router's log ends with $violations violations and its report lists $listed"
}

# worst slack at each corner, one corner loaded at a time
set env(SAR_ROUTED_DB) $routed
set env(SAR_SDC_FILE) $setting(SAR_SDC_FILE)
set env(SAR_RCX_RULES) $setting(RCX_RULES)
set setup {}
set hold {}
cd $work
foreach corner {slow fast} {
    set env(SAR_LIB_FILES) $setting([string toupper $corner]_LIB_FILES)
    set env(SAR_SPEF) [file join $work sar_ctrl_$corner.spef]
    set log [file join $work timing_$corner.log]
    run_logged $log $setting(OPENROAD_EXE) -exit -no_init -threads 1 [file join $root flow report.tcl]
    set text [read_text $log]
    if {[regexp -line {^Warning: There (is|are) \d+ .*$} $text problem]} {
        fail "$corner corner: $problem"
    }
    foreach {kind delay} {setup max hold min} {
        if {![regexp -line "^worst slack $delay (\\S+)$" $text -> slack] || ![string is double -strict $slack]} {
            fail "no $kind slack in $log"
        }
        lappend $kind $slack
    }
}
cd $root

puts stderr [format "flow: %.1f minutes from synthesis to the timing reports" \
    [expr {([clock seconds] - $start) / 60.0}]]
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "drc_violations = $violations"
