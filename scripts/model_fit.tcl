# Fitting steps of the model bench, kept apart so that the unit tests can call them

# trim string from the string's resistance at codes 1, 2, 3, 4, 8, 16, 32 and 96
# Returns {r_zero {step0 .. step6}}. A step that is not positive is an error.
proc trim_steps {resistance} {
    foreach code {1 2 3 4 8 16 32 96} {
        if {![dict exists $resistance $code]} {
            error "no resistance at code $code"
        }
        set r($code) [dict get $resistance $code]
    }
    set zero [expr {$r(1) + $r(2) - $r(3)}]
    set steps [list [expr {$zero - $r(1)}] [expr {$zero - $r(2)}] [expr {$zero - $r(4)}] [expr {$zero - $r(8)}] \
        [expr {$zero - $r(16)}] [expr {$zero - $r(32)}] [expr {$r(32) - $r(96)}]]
    foreach step $steps {
        if {$step <= 0} {
            error "a trim step is not positive: $steps"
        }
    }
    return [list $zero $steps]
}

proc string_resistance {zero steps code} {
    set resistance $zero
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set resistance [expr {$resistance - [lindex $steps $bit]}]
        }
    }
    return $resistance
}

# headroom limit from two knots: their law currents and the shares of them kept
# kept = (1 + (I / knee)^n)^(-1/n). Returns {n knee}, or {0 0} where the two knots show no
# compression that grows with current. Bisection on n between 0.5 and 40.
proc compression_fit {law_low kept_low law_high kept_high} {
    if {!(1 - $kept_low > 2e-4 && 1 - $kept_high > 2 * (1 - $kept_low) && $law_high > $law_low)} {
        return {0 0}
    }
    set mismatch {{n law_low kept_low law_high kept_high} {
        expr {log(($kept_low ** -$n - 1) / ($kept_high ** -$n - 1)) - $n * log($law_low / $law_high)}
    }}
    set low 0.5
    set high 40.0
    set at_low [apply $mismatch $low $law_low $kept_low $law_high $kept_high]
    if {$at_low * [apply $mismatch $high $law_low $kept_low $law_high $kept_high] > 0} {
        error "no compression exponent between $low and $high fits kept shares $kept_low and $kept_high"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set at_middle [apply $mismatch $middle $law_low $kept_low $law_high $kept_high]
        if {$at_middle * $at_low > 0} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
    }
    set n [expr {($low + $high) / 2}]
    return [list $n [expr {$law_high / ($kept_high ** -$n - 1) ** (1 / $n)}]]
}

# largest error of the model over the transistors, in %, with its sign
proc worst_error {model transistors} {
    if {![llength $transistors]} {
        error "no transistor current to compare"
    }
    set worst 0
    foreach transistor $transistors {
        if {$transistor <= 0} {
            error "transistor current $transistor is not positive"
        }
        set error [expr {100 * ($model / $transistor - 1)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}
