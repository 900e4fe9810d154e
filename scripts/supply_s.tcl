# Worst supply sensitivity over the supply bench's held-code sweeps

set supply_low 1.62
set supply_high 1.98
set supply_tolerance 1e-3

proc fail {message} {
    puts stderr "supply_s: $message"
    exit 1
}

proc finite {value} {
    expr {$value == $value && abs($value) < Inf}
}

proc read_sweep {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set names {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path: row has [llength $fields] fields, header has [llength $names]: $line"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                fail "$path: non-numeric field \"$field\" in row: $line"
            }
            if {![finite $field]} {
                fail "$path: non-finite field \"$field\" in row: $line"
            }
        }
        lappend rows $fields
    }

    if {[llength $names] < 2} {
        fail "$path: no output columns after the supply"
    }
    # A repeated supply name means the file was written without wr_singlescale.
    if {[lsearch -exact [lrange $names 1 end] [lindex $names 0]] >= 0} {
        fail "$path: supply column repeated, so wr_singlescale was not set"
    }
    return [list $names $rows]
}

# Row whose supply is nearest to the target, within the tolerance
proc endpoint_row {path rows target} {
    global supply_tolerance
    set best {}
    set best_distance Inf
    foreach row $rows {
        set distance [expr {abs([lindex $row 0] - $target)}]
        if {$distance < $best_distance} {
            set best $row
            set best_distance $distance
        }
    }
    if {$best_distance > $supply_tolerance} {
        fail "$path: sweep does not reach $target V"
    }
    return $best
}

# Signed S of every output column in one file
proc file_sensitivities {path} {
    global supply_low supply_high
    lassign [read_sweep $path] names rows
    set low [endpoint_row $path $rows $supply_low]
    set high [endpoint_row $path $rows $supply_high]

    set supply_step [expr {[lindex $high 0] - [lindex $low 0]}]
    set supply_mid [expr {([lindex $high 0] + [lindex $low 0]) / 2.0}]
    set result {}
    for {set column 1} {$column < [llength $names]} {incr column} {
        set name [lindex $names $column]
        set current_low [lindex $low $column]
        set current_high [lindex $high $column]
        foreach value [list $current_low $current_high] {
            if {![finite $value] || $value == 0} {
                fail "$path: $name is $value at a sweep end"
            }
        }
        # ngspice signs source currents, so we take magnitudes, but a sign change means the
        # output is not sourcing current at one end and S would be meaningless.
        if {($current_low > 0) != ($current_high > 0)} {
            fail "$path: $name changes sign across the sweep"
        }
        set current_low [expr {abs($current_low)}]
        set current_high [expr {abs($current_high)}]
        set current_mid [expr {($current_low + $current_high) / 2.0}]
        set sensitivity [expr {(($current_high - $current_low) / $current_mid)
                               / ($supply_step / $supply_mid)}]
        if {![finite $sensitivity]} {
            fail "$path: S of $name is not finite"
        }
        lappend result $name $sensitivity
    }
    return $result
}

# Inputs
if {$argc > 0} {
    set paths $argv
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set paths [lsort -dictionary [glob -nocomplain -directory $env(SIGNOFF_DIR) supply_code*.txt]]
    if {![llength $paths]} {
        fail "no supply_code*.txt in $env(SIGNOFF_DIR)"
    }
} else {
    fail "SIGNOFF_DIR is not set and no sweep files were given"
}

# Worst over every output of every file
set worst {}
foreach path $paths {
    if {![regexp {supply_code(\d+)[^/]*$} $path -> code]} {
        fail "$path: no held code in the file name (supply_codeN.txt)"
    }
    foreach {name sensitivity} [file_sensitivities $path] {
        if {![llength $worst] || abs($sensitivity) > abs([lindex $worst 0])} {
            set worst [list $sensitivity [scan $code %d]]
        }
    }
}

# The row is a plain maximum, so s is the magnitude and s_signed keeps the direction.
lassign $worst sensitivity code
puts [format "s = %.6g" [expr {abs($sensitivity)}]]
puts [format "s_signed = %.6g" $sensitivity]
puts "s_code = $code"
