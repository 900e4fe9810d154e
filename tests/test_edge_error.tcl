# Running-mean measurement of benches/include/edge_error.spice on rectangular excursions

set edge_root [file dirname [file dirname [file normalize [info script]]]]
set edge_deck [file join $edge_root tests cases edge_error_known.sp]

# A quiet case: nothing moves, ready is low from 12 to 13 us, windows 2 to 9 us and 14 to 18 us.
set edge_quiet {
    a_output 0 a_from 1u a_to 1.1u a_step 0
    b_output 7 b_from 1u b_to 1.1u b_step 0
    low_from 12u low_to 13u
    w0_from 2u w0_to 9u w1_from 14u w1_to 18u
}

# One run with the quiet case changed by the given pairs: exit status and the printed figures
proc edge_run {args} {
    global edge_deck edge_quiet
    return [ngspice_figures $edge_deck [dict merge $edge_quiet $args]]
}

proc edge_near {run name expected tolerance} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "no $name printed"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        error "$name $value, expected $expected within $tolerance"
    }
    return 1
}

# half the current for 0.2 us: 10% as a 1 us mean, 50% at its worst step
set run [edge_run a_output 3 a_from 5u a_to 5.2u a_step -5u]
check edge_mean_of_a_dip {
    edge_near $run edge_error_pct 10 0.3
}
check edge_peak_of_a_dip {
    edge_near $run edge_peak_pct 50 0.5
}

# the worse output in both orders: 30% for 0.5 us against 20% for 0.5 us
set run [edge_run a_output 0 a_from 4u a_to 4.5u a_step 3u b_output 7 b_from 15u b_to 15.5u b_step -2u]
check edge_worst_first_output {
    edge_near $run edge_error_pct 15 0.3
}
set run [edge_run a_output 0 a_from 4u a_to 4.5u a_step 2u b_output 7 b_from 15u b_to 15.5u b_step -3u]
check edge_worst_last_output {
    edge_near $run edge_error_pct 15 0.3
}

# outside the windows, or while ready is low, nothing counts
set run [edge_run a_output 2 a_from 10u a_to 10.5u a_step -5u b_output 5 b_from 12.2u b_to 12.6u b_step 5u]
check edge_ignores_outside_and_ready_low {
    expr {[edge_near $run edge_error_pct 0 0.05] && [edge_near $run edge_peak_pct 0 0.05]}
}

# a dip just before a window opens stays out, one just before it closes counts whole
set run [edge_run a_output 4 a_from 1.6u a_to 1.8u a_step -5u]
check edge_dip_before_window {
    edge_near $run edge_error_pct 0 0.05
}
set run [edge_run a_output 4 a_from 8.7u a_to 8.9u a_step -5u]
check edge_dip_at_window_end {
    edge_near $run edge_error_pct 10 0.3
}

# windows too short for one mean print no figure, so the row fails
set run [edge_run w0_from 2u w0_to 2.5u w1_from 14u w1_to 14.5u]
check edge_no_mean_no_figure {
    expr {![dict exists [dict get $run figures] edge_error_pct]
          && [dict exists [dict get $run figures] edge_judged]}
}

# a deck that sets no windows judges nothing and prints no figure
set run [edge_run no_windows 1]
check edge_missing_windows_fail {
    expr {![dict exists [dict get $run figures] edge_error_pct]
          && ![dict exists [dict get $run figures] edge_peak_pct]}
}
