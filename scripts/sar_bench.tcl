#!/usr/bin/env tclsh
# Self-checking SAR bench over the model's corners, prints failures; an optional argument names another parameter folder

proc fail {message} {
    puts stderr "sar_bench: $message"
    exit 1
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic sar_bench]
}
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/sar_bench.tcl ?parameter folder?"
}
set params [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root model params]}]]
file mkdir $work
set log [file join $work sar_bench.log]
set channel [open $log w]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set sources [list [file join $root model bias_model.sv] [file join $root rtl sar_ctrl.sv] \
    [file join $root benches logic sar_bench.sv]]

# cases: label and plusargs
set cases {}
foreach offset {-7.5 0 7.5} {
    foreach resistor {49500 50000 50500} {
        lappend cases [list "offset $offset mV, [expr {$resistor / 1000.0}] kohm" \
            [list +offset_mv=$offset +r_ohm=$resistor]]
    }
}
lappend cases {"pin open" {+r_ohm=0}}
lappend cases {"pin shorted, 10 ohm" {+r_ohm=10}}
lappend cases {"latch delay 4 us" {+latch_us=4}}
lappend cases {"clock stopped low mid-search" {+case=clock_stop_low}}
lappend cases {"clock stopped high mid-search" {+case=clock_stop_high}}
lappend cases {"loop collapse during the search" {+case=search_collapse}}
lappend cases {"short loop collapse after ready" {+case=short_collapse}}
lappend cases {"long loop collapse after ready" {+case=long_collapse}}
foreach start {unknown calibrated half pass} {
    for {set phase 0} {$phase < 10} {incr phase} {
        lappend cases [list "power-up state $start, clock phase $phase/10" \
            [list +case=hostile +start=$start +phase=$phase]]
    }
}
lappend cases {"clock starting 50 us after the supply" {+case=late_clock}}
foreach level {1.45 1.0} {
    lappend cases [list "supply dip to $level V during the search" [list +case=search_dip +dip_v=$level]]
    lappend cases [list "supply dip to $level V after ready" [list +case=held_dip +dip_v=$level]]
}
lappend cases {"supply dip to 1.45 V over the last decision" {+case=last_dip +dip_v=1.45}}
lappend cases {"soft start to 1.65 V over 10 ms" {+case=soft_start}}
lappend cases {"vref rising with a 1 ms time constant" {+case=late_vref}}
foreach target {4 12 20 28 36 44 52 60 68 76 84 92 100 108 116 123} {
    lappend cases [list "target code $target at 1.62 V" [list +case=sweep +target=$target]]
}
lappend cases {"supply across vdd_high's edge and back, 100 us ramps" {+case=band_steps}}
lappend cases {"supply dip to 1.0 V during a pass" {+case=pass_dip +dip_v=1.0}}
lappend cases {"supply across vdd_high's edge and back within 60 us" {+case=quick_bands}}
lappend cases {"recal during the search and during a pass" {+case=recal_ignored}}
lappend cases {"50 mV droop of 40 us at 1.8 V" {+case=droop}}
lappend cases {"supply across vdd_high's edge for 20 us" {+case=short_band}}
lappend cases {"vref to 0.45 V and recal, then back" {+case=recal_walk}}

set failed {}
set runs 0
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    set path [file join $params $corner.txt]
    if {![file readable $path]} {
        lappend failed "$corner: no parameter file $path"
        continue
    }

    # compile
    set image [file join $work sar_bench_$corner.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -I [file join $root benches logic] -s sar_bench "-DMODEL_PARAMS=\"$path\"" -o $image {*}$sources 2>@1} message]} {
        fail "iverilog failed at $corner: $message"
    }

    # The temperature case calibrates on ss_cold's model and tracks on ss_hot's.
    set corner_cases $cases
    if {$corner eq "ss_cold"} {
        set hot [file join $params ss_hot.txt]
        if {![file readable $hot]} {
            lappend failed "$corner: no parameter file $hot"
        } else {
            lappend corner_cases [list "calibrated at 0 C, recal at 85 C" \
                [list +case=temperature +hot_params=$hot]]
        }
    }

    # simulate
    foreach case $corner_cases {
        lassign $case label plusargs
        set name "$corner, $label"
        if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
            puts $channel $output
            close $channel
            fail "vvp failed on $name, see $log"
        }
        puts $channel "# $name\n$output"
        incr runs

        set checks 0
        set wrong 0
        set printed ""
        set finished 0
        foreach line [split $output \n] {
            if {[regexp {^check (\S+) (pass|fail) expected (\S+) got (\S+)$} $line -> what verdict expected actual]} {
                incr checks
                if {$verdict eq "fail"} {
                    incr wrong
                    lappend failed "$name: $what expected $expected, got $actual"
                }
            } elseif {[regexp {^failures = (\d+)$} $line -> printed]} {
            } elseif {[regexp {\$finish called} $line]} {
                set finished 1
            } elseif {![regexp {^(case |ready rose at |search decided from |search started at |pass \d+ started at |model code )} $line]
                       && [string trim $line] ne ""} {
                close $channel
                fail "unexpected line on $name: $line"
            }
        }
        if {!$finished || $checks == 0 || $printed ne $wrong} {
            close $channel
            fail "$name did not run to its end, see $log"
        }
    }
}

# result
foreach line $failed {
    puts stderr "sar_bench failed: $line"
    puts $channel "failed: $line"
}
puts $channel "failures = [llength $failed] in $runs runs"
close $channel
puts "failures = [llength $failed]"
