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

# headroom limit: the string's drop I R bends over a knee that rises with the supply
#   I_out = I (1 + (I R / knee)^n)^(-1/n),  knee = slope (vdd - floor)
# A supply at or under the floor leaves no knee and no current; n = 0 means no limit.
proc limited {current resistance supply n slope floor} {
    if {$n <= 0} {
        return $current
    }
    set knee [expr {$slope * ($supply - $floor)}]
    if {$knee <= 0} {
        return 0.0
    }
    expr {$current * (1 + ($current * $resistance / $knee) ** $n) ** (-1.0 / $n)}
}

# law current that the limit brings down to a given current, at the same supply
proc unlimited {current resistance supply n slope floor} {
    if {$n <= 0} {
        return $current
    }
    set knee [expr {$slope * ($supply - $floor)}]
    set drop [expr {$current * $resistance}]
    if {$drop >= $knee} {
        error "a drop of $drop V is past the knee of $knee V at $supply V"
    }
    expr {($drop ** -$n - $knee ** -$n) ** (-1.0 / $n) / $resistance}
}

# soft limit from the knots at several supplies
# currents maps each supply to the knots' currents, in the order of resistances. The law runs
# through the knots at the top supply with the limit taken out, and S moves it with the supply
# as in the model. Returns {n slope floor}, least squares of the relative error at the other
# supplies, or {0 0 0} where the top knot at the lowest supply keeps within 0.02% of its law.
proc compression_fit {resistances currents sensitivity top} {
    if {![string is double -strict $sensitivity] || ![string is double -strict $top]} {
        error "supply sensitivity $sensitivity or top supply $top is not a number"
    }
    foreach resistance $resistances {
        if {![string is double -strict $resistance] || $resistance <= 0} {
            error "knot resistance $resistance is not a positive number"
        }
    }
    if {![dict exists $currents $top]} {
        error "no knot currents at the top supply $top V"
    }
    set supplies {}
    dict for {supply row} $currents {
        if {![string is double -strict $supply] || $supply > $top} {
            error "knot supply $supply is not a number up to $top V"
        }
        if {[llength $row] != [llength $resistances]} {
            error "[llength $row] knot currents at $supply V for [llength $resistances] knots"
        }
        foreach current $row {
            if {![string is double -strict $current] || $current <= 0} {
                error "knot current $current at $supply V is not a positive number"
            }
        }
        if {$supply != $top} {
            lappend supplies $supply
        }
    }
    if {[llength $supplies] < 2} {
        error "the limit needs knots at two supplies under $top V, not [llength $supplies]"
    }
    set supplies [lsort -real $supplies]
    set low [lindex $supplies 0]

    # no limit where the top knot at the lowest supply follows its law
    set last [expr {[llength $resistances] - 1}]
    set kept [expr {[lindex [dict get $currents $low] $last]
                    / ([lindex [dict get $currents $top] $last] * (1 + $sensitivity * ($low - $top) / 1.8))}]
    if {1 - $kept < 2e-4} {
        return {0 0 0}
    }

    # Nelder-Mead on the logs of n, the knee at the lowest supply and the knee's rise to the top
    # supply, so that every trial has a positive exponent and a knee that grows with the supply.
    set drops [dict create]
    foreach supply [concat $low $top] {
        set largest 0
        foreach resistance $resistances current [dict get $currents $supply] {
            set largest [expr {max($largest, $current * $resistance)}]
        }
        dict set drops $supply $largest
    }
    set context [list $resistances $currents $sensitivity $top $supplies]
    set best {}
    foreach n {4 8 16} {
        set knee_low [expr {1.05 * [dict get $drops $low]}]
        set knee_top [expr {1.3 * [dict get $drops $top]}]
        set start [list [expr {log($n)}] [expr {log($knee_low)}] [expr {log(max($knee_top - $knee_low, 1e-3))}]]
        set found [nelder_mead compression_cost $context $start 0.3 400]
        set found [nelder_mead compression_cost $context [lindex $found 0] 0.05 400]
        if {![llength $best] || [lindex $found 1] < [lindex $best 1]} {
            set best $found
        }
    }
    lassign [lindex $best 0] log_n log_low log_rise
    if {[lindex $best 1] >= 1e3} {
        error "no soft limit fits the knots: every trial puts a knot at $top V past the knee"
    }
    set slope [expr {exp($log_rise) / ($top - $low)}]
    list [expr {exp($log_n)}] $slope [expr {$low - exp($log_low) / $slope}]
}

# sum of squared relative errors at the supplies under the top, for compression_fit
# A knot past the knee at the top supply has no law current, so such a trial costs 1e3 and more,
# and one whose powers overflow costs 1e6.
proc compression_cost {context point} {
    lassign $context resistances currents sensitivity top supplies
    lassign $point log_n log_low log_rise
    set n [expr {exp($log_n)}]
    set slope [expr {exp($log_rise) / ($top - [lindex $supplies 0])}]
    set floor [expr {[lindex $supplies 0] - exp($log_low) / $slope}]
    set knee [expr {$slope * ($top - $floor)}]
    set cost 0.0
    for {set index 0} {$index < [llength $resistances]} {incr index} {
        set resistance [lindex $resistances $index]
        set current [lindex [dict get $currents $top] $index]
        if {$current * $resistance >= $knee} {
            return [expr {1e3 * $current * $resistance / $knee}]
        }
        foreach supply $supplies {
            set measured [lindex [dict get $currents $supply] $index]
            if {[catch {
                set law [unlimited $current $resistance $top $n $slope $floor]
                set model [limited [expr {$law * (1 + $sensitivity * ($supply - $top) / 1.8)}] $resistance \
                    $supply $n $slope $floor]
                set cost [expr {$cost + ($model / $measured - 1) ** 2}]
            }]} {
                return 1e6
            }
        }
    }
    return $cost
}

# Nelder-Mead minimum of a command over a point, for a fixed count of iterations
# Returns {point cost}. The simplex starts with a step along each axis.
proc nelder_mead {command context start step iterations} {
    set size [llength $start]
    set points [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        lappend points [lreplace $start $axis $axis [expr {[lindex $start $axis] + $step}]]
    }
    set costs [lmap point $points {{*}$command $context $point}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -indices -real $costs]
        set points [lmap index $order {lindex $points $index}]
        set costs [lmap index $order {lindex $costs $index}]
        set worst [lindex $points end]
        set centre {}
        for {set axis 0} {$axis < $size} {incr axis} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $axis]}]
            }
            lappend centre [expr {$sum / $size}]
        }
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set reflected_cost [{*}$command $context $reflected]
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_cost [{*}$command $context $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded
                lset costs end $expanded_cost
            } else {
                lset points end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap c $centre w $worst {expr {($c + $w) / 2}}]
            set contracted_cost [{*}$command $context $contracted]
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted
                lset costs end $contracted_cost
            } else {
                set first [lindex $points 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set shrunk [lmap f $first p [lindex $points $index] {expr {($f + $p) / 2}}]
                    lset points $index $shrunk
                    lset costs $index [{*}$command $context $shrunk]
                }
            }
        }
    }
    set index [lindex [lsort -indices -real $costs] 0]
    list [lindex $points $index] [lindex $costs $index]
}

# worst error over the supply ends other than the corner's own
# errors is a list of {supply error} pairs; the result keeps the worst one's sign.
proc worst_at_ends {errors own} {
    set worst ""
    foreach pair $errors {
        if {[llength $pair] != 2} {
            error "not a supply and an error: $pair"
        }
        lassign $pair supply error
        if {![string is double -strict $supply] || ![string is double -strict $error]} {
            error "not a supply and an error: $pair"
        }
        if {abs($supply - $own) < 1e-6} {
            continue
        }
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no error at a supply other than $own V"
    }
    return $worst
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
