# SAR controller in d_cosim against an ideal loop

set sar_root [file dirname [file dirname [file normalize [info script]]]]
set sar_library [file join $sar_root build sar sar_wrap.so]
set sar_sources [list [file join $sar_root rtl sar_ctrl.sv] [file join $sar_root rtl sar_wrap.sv]]

# Phases of tests/cases/sar_cosim.sp: start of run (us), the code the search must find (none
# where a dip of run restarts the search, failed where it ends at code 0 or 127), and where a
# dip of vdd_ok restarts it, the time 3 us before the first falling edge of the new search
set sar_phases {
    {52 37}
    {252 failed}
    {452 failed}
    {652 {}}
    {852 63}
    {1052 64}
    {1252 115 1342}
}

# Library, rebuilt when missing or stale
proc sar_library_status {} {
    global sar_root sar_library sar_sources
    set stale [expr {![file exists $sar_library]}]
    foreach source $sar_sources {
        if {!$stale && [file mtime $source] > [file mtime $sar_library]} {
            set stale 1
        }
    }
    if {!$stale} {
        return ""
    }
    if {[catch {exec make -C $sar_root --no-print-directory build/sar/sar_wrap.so 2>@1} message]} {
        return "build/sar/sar_wrap.so is missing or stale and `make build/sar/sar_wrap.so` failed: [string range $message end-400 end]"
    }
    if {![file exists $sar_library]} {
        return "build/sar/sar_wrap.so is missing after make"
    }
    return ""
}

# Simulation
set sar_problem [sar_library_status]
set sar_log ""
set sar_results [dict create]
if {$sar_problem eq ""} {
    set here [pwd]
    cd $sar_root
    set failed [catch {exec ngspice -b tests/cases/sar_cosim.sp 2>@1} sar_log]
    cd $here
    if {$failed} {
        set sar_problem "ngspice failed: [string range $sar_log end-400 end]"
    } elseif {[regexp {failed to load|Cannot open shared library} $sar_log line]} {
        set sar_problem "d_cosim did not load build/sar/sar_wrap.so"
    }
    foreach line [split $sar_log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set sar_results $name $value
        }
    }
}

proc sar_result {name} {
    global sar_problem sar_results
    if {$sar_problem ne ""} {
        error $sar_problem
    }
    if {![dict exists $sar_results $name]} {
        error "no $name in the ngspice log"
    }
    return [dict get $sar_results $name]
}

proc sar_require {ok message} {
    if {!$ok} {
        error $message
    }
    return 1
}

check sar_cosim_runs {
    sar_require [expr {$sar_problem eq ""}] $sar_problem
}

# por_n low holds the controller in reset from power-up.
check sar_cosim_power_up_reset {
    expr {round([sar_result power_up_code]) == 64 && [sar_result power_up_cal_en] > 1.7}
}

check sar_cosim_dip_restarts_search {
    expr {round([sar_result dip_code3]) == 64 && [sar_result dip_ready_peak3] < 0.1}
}

# A dip of vdd_ok during the search restarts it, and one after ready takes ready low for its
# length and leaves the code.
check sar_cosim_vdd_ok_dip_restarts_search {
    expr {round([sar_result dip_code6]) == 64 && [sar_result dip_ready_peak6] < 0.1}
}

check sar_cosim_vdd_ok_dip_after_ready {
    set code [expr {round([sar_result held_code6])}]
    set back [expr {round([sar_result back_code6])}]
    sar_require [expr {[sar_result held_peak6] < 0.1 && $code == 115 && $back == 115
                       && [sar_result back_ready6] > 1.7}] \
        "ready peak [sar_result held_peak6] V during the dip, code $code, then $back with ready [sar_result back_ready6] V"
}

# por_n resets without a clock edge.
check sar_cosim_por_without_clock {
    expr {round([sar_result por_code]) == 64 && [sar_result por_ready] < 0.1 && [sar_result por_cal_en] > 1.7}
}

# Per-phase checks
# run rises 3 us before a falling edge, and ready must rise on the 14th falling edge with run
# and vdd_ok high (first synchroniser flop, two synchronised samples, four settling cycles,
# seven decisions). The dips of phases 0 and 3 and the late threshold step of phase 5 show up
# in these same checks.
set phase 0
foreach entry $sar_phases {
    lassign $entry start expected restart
    if {$restart eq ""} {
        set restart $start
    }

    check sar_cosim_reset_$phase {
        expr {round([sar_result reset_code$phase]) == 64
              && [sar_result reset_ready$phase] < 0.1
              && [sar_result reset_cal_en$phase] > 1.7}
    }

    if {$expected eq ""} {
        incr phase
        continue
    }

    # A failed search keeps ready low, parks the code at 64 and drops cal_en when it ends,
    # 133 us after run.
    if {$expected eq "failed"} {
        check sar_cosim_failed_search_$phase {
            set code [expr {round([sar_result code$phase])}]
            set decided_us [expr {[sar_result cal_en_fall$phase] * 1e6 - $start}]
            sar_require [expr {$code == 64 && [sar_result ready_peak$phase] < 0.1
                               && [sar_result cal_en_end$phase] < 0.1
                               && abs($decided_us - 133.0) < 0.1}] \
                "code $code, ready peak [sar_result ready_peak$phase] V, cal_en [sar_result cal_en_end$phase] V, decided $decided_us us after run"
        }
        incr phase
        continue
    }

    check sar_cosim_code_$phase {
        set code [expr {round([sar_result code$phase])}]
        sar_require [expr {$code == $expected}] "code $code, expected $expected"
    }

    check sar_cosim_ready_time_$phase {
        set delay_us [expr {[sar_result ready_rise$phase] * 1e6 - $restart}]
        sar_require [expr {abs($delay_us - 133.0) < 0.1}] "ready rose $delay_us us after run and vdd_ok"
    }

    check sar_cosim_cal_en_with_ready_$phase {
        expr {abs([sar_result cal_en_fall$phase] - [sar_result ready_rise$phase]) < 10e-9}
    }

    check sar_cosim_ready_held_$phase {
        expr {[sar_result ready_min$phase] > 1.7}
    }

    incr phase
}

# Tracking passes
# A recal pulse during the search changes nothing: ready rises on the 14th falling edge after
# the 2 us por_n pulse, 133 us after its release.
check sar_cosim_recal_in_search_ignored {
    set delay_us [expr {[sar_result ready_rise7] * 1e6 - 1512.0}]
    set code [expr {round([sar_result code7])}]
    sar_require [expr {abs($delay_us - 133.0) < 0.1 && $code == 115
                       && abs([sar_result cal_en_fall7] - [sar_result ready_rise7]) < 10e-9}] \
        "ready rose $delay_us us after por_n, code $code"
}

# recal is seen at the third falling edge (1725 us), then four settling periods, seven steps
# down and the decision that ends the walk.
check sar_cosim_recal_pass {
    set code [expr {round([sar_result recal_code7])}]
    set start_us [expr {[sar_result recal_rise7] * 1e6}]
    set end_us [expr {[sar_result recal_fall7] * 1e6}]
    sar_require [expr {$code == 108 && abs($start_us - 1725.0) < 0.1 && abs($end_us - 1835.0) < 0.1}] \
        "code $code, cal_en high from $start_us us to $end_us us"
}

check sar_cosim_short_band_change_ignored {
    expr {[sar_result glitch_cal_en7] < 0.1}
}

# vdd_high falls at 1900 us: two synchroniser edges and four more that see the change, then
# four settling periods, three steps up and one back.
check sar_cosim_band_pass {
    set code [expr {round([sar_result band_code7])}]
    set start_us [expr {[sar_result band_rise7] * 1e6}]
    set end_us [expr {[sar_result band_fall7] * 1e6}]
    sar_require [expr {$code == 111 && abs($start_us - 1955.0) < 0.1 && abs($end_us - 2035.0) < 0.1
                       && [sar_result band_cal_en_end7] < 0.1}] \
        "code $code, cal_en high from $start_us us to $end_us us, then [sar_result band_cal_en_end7] V"
}

check sar_cosim_ready_through_passes {
    expr {[sar_result pass_ready_min7] > 1.7}
}
