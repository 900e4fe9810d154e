#!/usr/bin/env tclsh
# Icarus reset test of the SAR controller, prints unknown_outputs

proc fail {message} {
    puts stderr "sar_reset: $message"
    exit 1
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic sar_reset]
}
file mkdir $work
set sources [list [file join $root rtl sar_ctrl.sv] [file join $root benches logic sar_reset_tb.sv]]
set image [file join $work sar_reset.vvp]
set log [file join $work sar_reset.log]

# compile
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
file delete -force $image $log
if {[catch {exec iverilog -g2012 -s sar_reset_tb -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# simulate
set failed [catch {exec vvp -n $image 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
if {$failed} {
    fail "vvp failed, see $log"
}

# result
set counts {}
set finished 0
foreach line [split $output \n] {
    if {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
        lappend counts $count
    } elseif {[regexp {\$finish called} $line]} {
        set finished 1
    } elseif {[regexp -nocase {error|fatal|warning} $line]} {
        fail "unexpected line in $log: $line"
    }
}
if {!$finished} {
    fail "the testbench did not reach its end, see $log"
}
if {[llength $counts] != 1} {
    fail "expected one unknown_outputs line in $log, found [llength $counts]"
}
puts "unknown_outputs = [lindex $counts 0]"
