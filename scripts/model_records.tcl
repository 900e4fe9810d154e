#!/usr/bin/env tclsh
# Trim law and calibration yield of the model at every corner; an optional argument names another parameter folder

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

set root [pwd]
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/model_records.tcl ?parameter folder?"
}
set params [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root model params]}]]
set work [file join $root build records]
file mkdir $work
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set draws 10000
set resistor 50000.0
set vref 0.5

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one Icarus run; every line must be a figure, a law, supply-end or monitor row or the closing $finish
proc run_bench {module source corner path args} {
    global root work
    set image [file join $work ${module}_$corner.vvp]
    set sources [list [file join $root model bias_model.sv] [file join $root {*}$source]]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s $module "-DMODEL_PARAMS=\"$path\"" -o $image {*}$sources 2>@1} message]} {
        fail "iverilog failed on $module at $corner: $message"
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        fail "vvp failed on $module at $corner: $output"
    }
    write_file [file join $work ${module}_$corner.log] $output
    set finished 0
    foreach line [split $output \n] {
        if {[regexp {\$finish called} $line]} {
            set finished 1
        } elseif {![regexp {^(law \d+ \S+ \S+ \S+|end \d+ \d+ \S+|monitor \S+ \S+ \S+ \S+|\w+ = \S+)$} $line]} {
            fail "unexpected line from $module at $corner: $line"
        }
    }
    if {!$finished} {
        fail "$module at $corner did not reach its end"
    }
    return $output
}

proc percent {value} {
    return [format %.2f $value]
}

set law_rows {}
set yield_rows {}
set missing {}
set seed 0
foreach corner $corners {
    incr seed
    set path [file join $params $corner.txt]
    if {![file readable $path]} {
        lappend missing $corner
        continue
    }

    # trim law
    set output [run_bench model_law_tb {benches model model_law_tb.sv} $corner $path]
    set out {}
    set cal {}
    set csv "code,iout_ua,ical_ua,step_pct\n"
    foreach {all code current calibration} [regexp -all -inline -line {^law (\d+) \S+ (\S+) (\S+)$} $output] {
        lappend out $current
        lappend cal $calibration
    }
    if {[llength $out] != 128} {
        fail "model_law_tb printed [llength $out] codes at $corner, not 128"
    }
    set steps {}
    set monotonic yes
    for {set code 0} {$code < 127} {incr code} {
        set step [expr {100.0 * ([lindex $out [expr {$code + 1}]] / [lindex $out $code] - 1.0)}]
        lappend steps $step
        if {$step <= 0 || [lindex $cal [expr {$code + 1}]] <= [lindex $cal $code]} {
            set monotonic no
        }
    }
    for {set code 0} {$code < 128} {incr code} {
        set step [expr {$code < 127 ? [format %.4f [lindex $steps $code]] : ""}]
        append csv [format "%d,%.5f,%.5f,%s\n" $code [expr {[lindex $out $code] * 1e6}] \
            [expr {[lindex $cal $code] * 1e6}] $step]
    }
    write_file [file join $work trim_law_$corner.csv] $csv

    set calibrated 0
    for {set code 0} {$code < 128} {incr code} {
        if {[lindex $cal $code] * $resistor < $vref} {
            set calibrated $code
        }
    }
    set smallest [tcl::mathfunc::min {*}$steps]
    set largest [tcl::mathfunc::max {*}$steps]
    set region [tcl::mathfunc::max {*}[lrange $steps 21 96]]
    if {$calibrated > 0 && $calibrated < 127} {
        set below [percent [lindex $steps [expr {$calibrated - 1}]]]
        set above [percent [lindex $steps $calibrated]]
        set current [lindex $out $calibrated]
        set error [percent [expr {100.0 * ($current / 10e-6 - 1.0)}]]
        set current [format %.3f [expr {$current * 1e6}]]
    } else {
        lassign {- - - -} below above current error
    }
    lappend law_rows [list $corner $calibrated $current $error [percent $smallest] [percent $largest] \
        [percent $region] "$below / $above" $monotonic]

    # yield
    set output [run_bench model_yield {benches logic model_yield.sv} $corner $path +draws=$draws +seed=$seed]
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    foreach key {draws draws_within_4pct draws_within_2pct failed_searches worst_error_pct lowest_code highest_code} {
        if {![dict exists $figures $key]} {
            fail "model_yield did not print $key at $corner"
        }
    }
    dict with figures {
        lappend yield_rows [list $corner $seed $draws \
            [format %.2f [expr {100.0 * $draws_within_4pct / $draws}]] \
            [format %.2f [expr {100.0 * $draws_within_2pct / $draws}]] \
            [format %.2f $worst_error_pct] $failed_searches "$lowest_code to $highest_code"]
    }
}

# tables
set text "trim law (output current, cal_en low; calibrated code for 50 kohm and no offset)\n"
append text [format "%-8s %5s %9s %9s %9s %9s %12s %16s %9s\n" corner code iout_ua error_pct \
    min_step max_step max_21_97 steps_at_code monotonic]
foreach row $law_rows {
    append text [format "%-8s %5s %9s %9s %9s %9s %12s %16s %9s\n" {*}$row]
}
append text "\ncalibration yield ($draws draws a corner, offset sigma 0.918 mV, copy sigma 0.48%)\n"
append text [format "%-8s %5s %6s %10s %10s %10s %7s %10s\n" corner seed draws within_4 within_2 \
    worst_pct failed codes]
foreach row $yield_rows {
    append text [format "%-8s %5s %6s %10s %10s %10s %7s %10s\n" {*}$row]
}
foreach corner $missing {
    append text "$corner: no parameter file [file join $params $corner.txt]\n"
}
write_file [file join $work records.txt] $text
puts -nonewline $text
if {[llength $missing]} {
    exit 1
}
