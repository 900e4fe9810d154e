# Loop-gain probe of benches/include/loop_gain.spice on a loop of known gain

set loop_root [file dirname [file dirname [file normalize [info script]]]]
set loop_deck [file join $loop_root tests cases loop_gain_known.sp]

# Two real poles: A0 = gm (Ro || R2) Rin / (R3 + Rin), p1 = 1 / ((Ro || R2) Co), p2 = 1 / ((R3 || Rin) C3)
proc loop_known {gm} {
    set output [expr {1.0 / (1 / 100e3 + 1 / 50e3)}]
    set input [expr {1.0 / (1 / 10e3 + 1 / 50e3)}]
    set dc [expr {$gm * $output * 50e3 / 60e3}]
    set p1 [expr {1 / ($output * 1e-12)}]
    set p2 [expr {1 / ($input * 1e-12)}]
    set peak [expr {20 * log10(abs($dc))}]
    if {$dc <= 1} {
        return [list $peak 180]
    }

    # |T| = 1 is a quadratic in w^2
    set a [expr {1 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1 / ($p1 * $p1) + 1 / ($p2 * $p2)}]
    set c [expr {1 - $dc * $dc}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / acos(-1)}]
    return [list $peak $margin]
}

# One run: exit status and the printed figures
proc loop_run {gm loop} {
    global loop_deck
    return [ngspice_figures $loop_deck [dict create gm $gm loop $loop]]
}

proc loop_near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$value, expected $expected within $tolerance"
    }
    return 1
}

# negative feedback, crossing 0 dB at 48 MHz
set run [loop_run 1e-3 known]
lassign [loop_known 1e-3] peak margin
check loop_gain_negative_peak {
    loop_near [dict get $run figures known_peak_db] $peak 0.01
}
check loop_gain_negative_margin {
    loop_near [dict get $run figures known_pm_deg] $margin 0.1
}

# weak positive feedback, never crossing
set run [loop_run -1e-5 known]
lassign [loop_known -1e-5] peak margin
check loop_gain_positive_peak {
    loop_near [dict get $run figures known_peak_db] $peak 0.01
}
check loop_gain_positive_no_crossing {
    expr {[dict get $run figures known_pm_deg] == 180}
}

# a loop with no probe in the deck
set run [loop_run 1e-3 missing]
check loop_gain_missing_probe_fails {
    expr {[dict get $run status] == 1 && ![dict exists $run figures missing_peak_db]}
}
