#!/usr/bin/env tclsh
# Icarus reset test of the SAR controller, prints unknown_outputs and wrong_outputs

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
set cases [file join $work sar_reset_cases.txt]

# compile
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
file delete -force $image $log $cases
if {[catch {exec iverilog -g2012 -I [file join $root benches logic] -s sar_reset_tb -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# simulate
set failed [catch {exec vvp -n $image +cases=$cases 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
if {$failed} {
    fail "vvp failed, see $log"
}

# result
# Every line must be one of the two figures or the closing $finish; the cases that failed
# are listed in sar_reset_cases.txt.
set figures [dict create]
set finished 0
foreach line [split $output \n] {
    if {[regexp {^(unknown_outputs|wrong_outputs) = (\d+)$} $line -> name count]} {
        if {[dict exists $figures $name]} {
            fail "$name printed twice, see $log"
        }
        dict set figures $name $count
    } elseif {[regexp {\$finish called} $line]} {
        set finished 1
    } elseif {[string trim $line] ne ""} {
        fail "unexpected line in $log: $line"
    }
}
if {!$finished} {
    fail "the testbench did not reach its end, see $log"
}
foreach name {unknown_outputs wrong_outputs} {
    if {![dict exists $figures $name]} {
        fail "no $name line in $log"
    }
    puts "$name = [dict get $figures $name]"
}
