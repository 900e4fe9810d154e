# Supply sensitivity script on known sweeps

set supply_root [file dirname [file dirname [file normalize [info script]]]]
set supply_script [file join $supply_root scripts supply_s.tcl]
set supply_cases [file join $supply_root tests cases]
set supply_out [file join $supply_root build tests supply_s]

# Analytic S of tests/cases/supply_resistor.sp
set supply_fixed [expr {1.8 / (1.8 - 0.769)}]
set supply_high [expr {1.8 / (1.8 - 2.5)}]

# Sweeps from ngspice
file delete -force $supply_out
foreach folder {sweeps pair stops empty} {
    file mkdir [file join $supply_out $folder]
}
set supply_problem ""
if {[catch {exec ngspice -b -D outdir=$supply_out [file join $supply_cases supply_resistor.sp] 2>@1} message]} {
    set supply_problem "ngspice failed on supply_resistor.sp: [string range $message end-400 end]"
} elseif {![file exists [file join $supply_out stops supply_code15.txt]]} {
    set supply_problem "supply_resistor.sp wrote no sweep files"
}

proc supply_sweep {folder code} {
    global supply_out
    return [file join $supply_out $folder supply_code$code.txt]
}

# One run of the script: a dict of exit, stderr and the printed figures
proc supply_run {signoff_dir args} {
    global supply_script supply_out env
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$signoff_dir ne ""} {
        set env(SIGNOFF_DIR) $signoff_dir
    }
    set error_file [file join $supply_out stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $supply_script {*}$args 2> $error_file} output options]} {
        set status 1
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "could not run supply_s.tcl: $output"
        }
    }
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved

    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    set result [dict create status $status errors $errors output $output figures {}]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result figures $name $value
        }
    }
    return $result
}

proc supply_figure {result name} {
    if {[dict get $result status] != 0} {
        error "supply_s.tcl failed: [string trim [dict get $result errors]]"
    }
    if {![dict exists $result figures $name]} {
        error "no $name in: [dict get $result output]"
    }
    return [dict get $result figures $name]
}

# Passes when the figures are within 0.1% of the expected S and the code matches
proc supply_expect {result expected_signed expected_code} {
    global supply_problem
    if {$supply_problem ne ""} {
        error $supply_problem
    }
    set magnitude [supply_figure $result s]
    set signed [supply_figure $result s_signed]
    set code [supply_figure $result s_code]
    if {abs($signed - $expected_signed) > 1e-3 * abs($expected_signed)
            || abs($magnitude - abs($expected_signed)) > 1e-3 * abs($expected_signed)
            || $code != $expected_code} {
        error "s = $magnitude, s_signed = $signed, s_code = $code;\
               expected $expected_signed at code $expected_code"
    }
    return 1
}

# Passes when the run failed loudly and printed no s
proc supply_refused {result} {
    if {[dict get $result status] == 0} {
        error "exit status 0 with output: [dict get $result output]"
    }
    if {[dict exists $result figures s]} {
        error "printed s although it failed"
    }
    if {[string trim [dict get $result errors]] eq ""} {
        error "failed without a message on stderr"
    }
    return 1
}

# Known answers
check supply_s_resistor_and_source {
    supply_expect [supply_run "" [supply_sweep sweeps 10]] $supply_fixed 10
}

check supply_s_plain_resistor {
    supply_expect [supply_run "" [supply_sweep sweeps 12]] 1.0 12
}

check supply_s_from_signoff_dir {
    supply_expect [supply_run [file join $supply_out pair]] $supply_fixed 10
}

# Sweep direction
check supply_s_sweep_down {
    set up [supply_run "" [supply_sweep sweeps 10]]
    set down [supply_run "" [supply_sweep sweeps 11]]
    supply_expect $down $supply_fixed 11
    expr {abs([supply_figure $down s_signed] - [supply_figure $up s_signed]) < 1e-5}
}

# Worst pick, columns and files in both orders
check supply_s_worst_first_column {
    supply_expect [supply_run "" [supply_sweep sweeps 13]] $supply_high 13
}

check supply_s_worst_last_column {
    supply_expect [supply_run "" [supply_sweep sweeps 14]] $supply_high 14
}

check supply_s_worst_first_file {
    supply_expect [supply_run "" [supply_sweep sweeps 16] [supply_sweep sweeps 10]] $supply_high 16
}

check supply_s_worst_last_file {
    supply_expect [supply_run "" [supply_sweep sweeps 10] [supply_sweep sweeps 16]] $supply_high 16
}

check supply_s_positive_worst_first_file {
    supply_expect [supply_run "" [supply_sweep sweeps 10] [supply_sweep sweeps 12]] $supply_fixed 10
}

check supply_s_positive_worst_last_file {
    supply_expect [supply_run "" [supply_sweep sweeps 12] [supply_sweep sweeps 10]] $supply_fixed 10
}

# Missing or broken sweeps
check supply_s_no_file {
    supply_refused [supply_run [file join $supply_out empty]]
}

check supply_s_missing_path {
    supply_refused [supply_run "" [file join $supply_out empty supply_code64.txt]]
}

check supply_s_no_input {
    supply_refused [supply_run ""]
}

check supply_s_sweep_stops_at_1v80 {
    expr {[file exists [supply_sweep stops 15]] && [supply_refused [supply_run [file join $supply_out stops]]]}
}

check supply_s_good_file_with_short_sweep {
    expr {[file exists [supply_sweep stops 15]]
          && [supply_refused [supply_run "" [supply_sweep sweeps 10] [supply_sweep stops 15]]]}
}

foreach broken {garbled short_row zero no_outputs sign_change} {
    check supply_s_$broken {
        supply_refused [supply_run [file join $supply_cases supply_$broken]]
    }
}
