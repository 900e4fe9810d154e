#!/usr/bin/env tclsh
# Committed model parameters against the ones that the model bench has just written

# Every number in a parameter file is printed to six significant digits, so two printings of
# one value differ by at most a unit in the sixth digit, which is at most 1e-5 of the value.
set tolerance 1e-5

proc usage {} {
    puts stderr "usage: check_params.tcl PARAMS_FOLDER RUN_FOLDER CORNER..."
    puts stderr "compares PARAMS_FOLDER/CORNER.txt with RUN_FOLDER/CORNER/model_params.txt"
    exit 2
}

# name = value lines, with # comments and blank lines left out
proc read_params {path} {
    if {[catch {open $path r} channel]} {
        error "no file $path"
    }
    set text [read $channel]
    close $channel
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $line all name value]} {
            error "$path line $number is not 'name = value': $line"
        }
        if {[dict exists $params $name]} {
            error "$path gives $name twice"
        }
        dict set params $name $value
    }
    if {![dict size $params]} {
        error "$path holds no parameter"
    }
    return $params
}

# differences between two parameter sets, one message each
proc compare_params {corner committed fresh} {
    global tolerance
    set problems {}
    dict for {name value} $committed {
        if {![dict exists $fresh $name]} {
            lappend problems "$corner: $name is committed but the model bench did not write it"
            continue
        }
        set other [dict get $fresh $name]
        if {[llength $value] != [llength $other]} {
            lappend problems "$corner: $name has [llength $value] values committed and [llength $other] fresh"
            continue
        }
        foreach old $value new $other {
            if {[string is double -strict $old] && [string is double -strict $new]} {
                set scale [expr {max(abs($old), abs($new))}]
                set same [expr {abs($old - $new) <= $tolerance * $scale}]
            } else {
                set same [expr {$old eq $new}]
            }
            if {!$same} {
                lappend problems "$corner: $name is $value committed but $other fresh"
                break
            }
        }
    }
    dict for {name value} $fresh {
        if {![dict exists $committed $name]} {
            lappend problems "$corner: $name is fresh but not committed"
        }
    }
    return $problems
}

if {$argc < 3} {
    usage
}
lassign $argv params_folder run_folder
set corners [lrange $argv 2 end]

set problems {}
foreach corner $corners {
    set committed_path [file join $params_folder $corner.txt]
    set fresh_path [file join $run_folder $corner model_params.txt]
    set sides {}
    foreach path [list $committed_path $fresh_path] {
        if {[catch {read_params $path} params]} {
            lappend problems "$corner: $params"
        } else {
            lappend sides $params
        }
    }
    if {[llength $sides] == 2} {
        lappend problems {*}[compare_params $corner {*}$sides]
    }
}

if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "check_params: $problem"
    }
    puts stderr "check_params: $params_folder is written by make model-params from the same model bench"
    exit 1
}
puts "check_params: $params_folder matches $run_folder at [join $corners {, }]"
