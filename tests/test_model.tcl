# Model fitting steps and the real-number model on known laws

set model_root [file dirname [file dirname [file normalize [info script]]]]
set model_out [file join $model_root build tests model]
source [file join $model_root scripts model_fit.tcl]
file delete -force $model_out
file mkdir $model_out

# trim string with known steps
set model_zero 21000.0
set model_steps {90 180 370 740 1500 3000 6000}
set model_resistance [dict create]
foreach code {1 2 3 4 8 16 32 96} {
    dict set model_resistance $code [string_resistance $model_zero $model_steps $code]
}

check model_trim_steps_known {
    lassign [trim_steps $model_resistance] zero steps
    set worst [expr {abs($zero - $model_zero)}]
    foreach step $steps expected $model_steps {
        set worst [expr {max($worst, abs($step - $expected))}]
    }
    expr {$worst < 1e-6}
}

check model_trim_steps_bad_input_fails {
    set backwards [dict replace $model_resistance 96 [expr {[dict get $model_resistance 32] + 100}]]
    expr {[catch {trim_steps $backwards}] && [catch {trim_steps [dict remove $model_resistance 96]}]}
}

# soft limit with a known exponent, slope and floor
# The law's knots are 10 uA (R / 15 kohm)^-2, moved by S = 0.009, and the loop's currents at the
# four supplies are that law brought down by the limit, so the fit must give the limit back.
set model_knot_r [lmap code {8 24 40 56 72 88 104 120} {string_resistance $model_zero $model_steps $code}]

proc model_knot_currents {n slope floor} {
    global model_knot_r
    set currents [dict create]
    foreach supply {1.62 1.71 1.8 1.98} {
        dict set currents $supply [lmap resistance $model_knot_r {
            limited [expr {10e-6 * ($resistance / 15000.0) ** -2 * (1 + 0.009 * ($supply - 1.98) / 1.8)}] \
                $resistance $supply $n $slope $floor
        }]
    }
    return $currents
}

check model_limit_known {
    set free 30e-6
    set drop [expr {$free * 10000.0}]
    set knee [expr {0.5 * (1.62 - 1.1)}]
    set expected [expr {$free * (1 + ($drop / $knee) ** 8) ** (-1.0 / 8)}]
    set limited [limited $free 10000.0 1.62 8 0.5 1.1]
    set back [unlimited $limited 10000.0 1.62 8 0.5 1.1]
    expr {abs($limited / $expected - 1) < 1e-12 && abs($limited / $free - 0.8372) < 1e-3
          && abs($back / $free - 1) < 1e-12 && [limited $free 10000.0 1.05 8 0.5 1.1] == 0.0
          && [limited $free 10000.0 1.62 0 0 0] == $free}
}

check model_unlimited_past_knee_fails {
    catch {unlimited 30e-6 10000.0 1.62 8 0.5 1.1}
}

check model_compression_known {
    lassign [compression_fit $model_knot_r [model_knot_currents 10.0 0.45 1.05] 0.009 1.98] n slope floor
    expr {abs($n / 10.0 - 1) < 1e-4 && abs($slope / 0.45 - 1) < 1e-4 && abs($floor / 1.05 - 1) < 1e-4}
}

check model_compression_second_known {
    lassign [compression_fit $model_knot_r [model_knot_currents 6.0 0.9 1.3] 0.009 1.98] n slope floor
    expr {abs($n / 6.0 - 1) < 1e-4 && abs($slope / 0.9 - 1) < 1e-4 && abs($floor / 1.3 - 1) < 1e-4}
}

check model_compression_none {
    expr {[compression_fit $model_knot_r [model_knot_currents 0 0 0] 0.009 1.98] eq {0 0 0}}
}

check model_compression_bad_input_fails {
    set currents [model_knot_currents 10.0 0.45 1.05]
    set short [dict replace $currents 1.71 [lrange [dict get $currents 1.71] 0 end-1]]
    set garbled [dict replace $currents 1.8 [lreplace [dict get $currents 1.8] 2 2 twelve]]
    set negative [dict replace $currents 1.62 [lreplace [dict get $currents 1.62] 0 0 -1e-6]]
    set one_supply [dict remove $currents 1.71 1.8]
    set no_top [dict remove $currents 1.98]
    expr {[catch {compression_fit $model_knot_r $short 0.009 1.98}]
          && [catch {compression_fit $model_knot_r $garbled 0.009 1.98}]
          && [catch {compression_fit $model_knot_r $negative 0.009 1.98}]
          && [catch {compression_fit $model_knot_r $one_supply 0.009 1.98}]
          && [catch {compression_fit $model_knot_r $no_top 0.009 1.98}]
          && [catch {compression_fit [lrange $model_knot_r 0 end-1] $currents 0.009 1.98}]
          && [catch {compression_fit $model_knot_r $currents nine 1.98}]}
}

# worst error at the supply ends, the corner's own left out
check model_ends_both_orders {
    set first [worst_at_ends {{1.62 0.4} {1.8 -2.0} {1.98 -0.7}} 1.8]
    set second [worst_at_ends {{1.98 -0.7} {1.8 -2.0} {1.62 0.4}} 1.8]
    set low [worst_at_ends {{1.62 0.9} {1.98 -0.3}} 1.98]
    expr {$first == -0.7 && $second == -0.7 && $low == 0.9}
}

check model_ends_bad_input_fails {
    expr {[catch {worst_at_ends {{1.62 0.4}} 1.62}] && [catch {worst_at_ends {{1.62 x} {1.98 0.1}} 1.8}]
          && [catch {worst_at_ends {{1.62}} 1.8}] && [catch {worst_at_ends {} 1.8}]}
}

# worst error, either order, and bad inputs
check model_worst_error_both_orders {
    set first [worst_error 10.0 {10.1 9.9}]
    set second [worst_error 10.0 {9.9 10.1}]
    set expected [expr {100 * (10.0 / 9.9 - 1)}]
    expr {abs($first - $expected) < 1e-9 && abs($second - $expected) < 1e-9}
}

check model_worst_error_bad_input_fails {
    expr {[catch {worst_error 10.0 {}}] && [catch {worst_error 10.0 {9.9 0}}] && [catch {worst_error 10.0 {9.9 x}}]}
}

# real-number model against a pure power law, with S and a headroom limit
# I = 10 uA (R / 15 kohm)^-2 at the knots, so the model's segments all carry exponent 2.
proc model_params {path args} {
    global model_zero model_steps
    set knot_r {}
    set knot_i {}
    foreach code {8 24 40 56 72 88 104 120} {
        set resistance [string_resistance $model_zero $model_steps $code]
        lappend knot_r $resistance
        lappend knot_i [expr {10e-6 * ($resistance / 15000.0) ** -2}]
    }
    set values [dict create vdd 1.8 r_zero $model_zero r_step $model_steps r_half 45 knot_r $knot_r \
        knot_i $knot_i knot_supply 1.98 compression_n 0 compression_slope 0 compression_floor 0 s 0 t_start_us 20 \
        por_rise 1.2 por_fall 0.8 por_delay_us 3 ok_rise 1.55 ok_fall 1.5 high_rise 1.7 high_fall 1.64 \
        vref_low 0.4]
    foreach {name value} $args {
        if {$value eq "drop"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    set channel [open $path w]
    dict for {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}

proc model_law {folder args} {
    global model_root model_out
    set work [file join $model_out $folder]
    file mkdir $work
    model_params [file join $work model_params.txt] {*}$args
    set image [file join $work law.vvp]
    exec iverilog -g2012 -o $image [file join $model_root model bias_model.sv] \
        [file join $model_root benches model model_law_tb.sv] 2>@1
    set here [pwd]
    cd $work
    set failed [catch {exec vvp -n $image 2>@1} output]
    cd $here
    if {$failed} {
        error "vvp: [string range $output end-300 end]"
    }
    set law [dict create]
    foreach {all code resistance current} [regexp -all -inline -line {^law (\d+) (\S+) (\S+) \S+$} $output] {
        dict set law $code [list $resistance $current]
    }
    foreach {all code millivolts current} [regexp -all -inline -line {^end (\d+) (\d+) (\S+)$} $output] {
        dict set law end $code $millivolts $current
    }
    foreach {all ok_fall ok_rise high_fall high_rise} \
            [regexp -all -inline -line {^monitor (\S+) (\S+) (\S+) (\S+)$} $output] {
        dict set law monitor [list $ok_fall $ok_rise $high_fall $high_rise]
    }
    return $law
}

check model_power_law_known {
    set law [model_law power]
    set worst 0
    foreach code {0 64 127} {
        lassign [dict get $law $code] resistance current
        set expected [expr {10e-6 * ([string_resistance $model_zero $model_steps $code] / 15000.0) ** -2}]
        set worst [expr {max($worst, abs($current / $expected - 1))}]
    }
    expr {[dict size $law] == 130 && $worst < 1e-6}
}

check model_supply_and_headroom_known {
    set law [model_law limited s 0.05 compression_n 8 compression_slope 0.5 compression_floor 1.2]
    lassign [dict get $law 127] resistance current
    set free [expr {10e-6 * ($resistance / 15000.0) ** -2 * (1 + 0.05 * (1.8 - 1.98) / 1.8)}]
    set expected [expr {$free * (1 + ($free * $resistance / (0.5 * (1.8 - 1.2))) ** 8) ** (-1.0 / 8)}]
    expr {abs($current / $expected - 1) < 1e-6 && $expected / $free < 0.995}
}

# supply ends through the port: the knee at 1.62 V takes more off code 127 than at 1.98 V
check model_ends_known {
    set law [model_law ends s 0.05 compression_n 8 compression_slope 0.5 compression_floor 1.2]
    set worst 0
    foreach code {0 64 127} {
        foreach millivolts {1620 1980} {
            set supply [expr {$millivolts / 1000.0}]
            set resistance [string_resistance $model_zero $model_steps $code]
            set free [expr {10e-6 * ($resistance / 15000.0) ** -2 * (1 + 0.05 * ($supply - 1.98) / 1.8)}]
            set expected [expr {$free * (1 + ($free * $resistance / (0.5 * ($supply - 1.2))) ** 8) ** (-1.0 / 8)}]
            set worst [expr {max($worst, abs([dict get $law end $code $millivolts] / $expected - 1))}]
            set kept($millivolts) [expr {$expected / $free}]
        }
    }
    expr {[dict size [dict get $law end]] == 3 && $worst < 1e-6 && $kept(1620) < $kept(1980) - 0.01}
}

check model_missing_parameter_fails {
    expr {[catch {model_law missing knot_supply drop}] && [catch {model_law garbled r_zero twenty}]
          && [catch {model_law no_floor compression_floor drop}]}
}

# monitor trips on a 1 mV sweep: vdd_ok 1.5 V falling and 1.55 V rising, vdd_high 1.64 and 1.7 V
check model_monitor_thresholds {
    set law [model_law thresholds]
    lassign [dict get $law monitor] ok_fall ok_rise high_fall high_rise
    expr {abs($ok_fall - 1.499) < 1.5e-3 && abs($ok_rise - 1.551) < 1.5e-3
          && abs($high_fall - 1.639) < 1.5e-3 && abs($high_rise - 1.701) < 1.5e-3}
}
