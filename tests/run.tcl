#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints one closing count line.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The counts live in their own namespace, because the test files run at global level and may
# use names such as failed for their own results.
namespace eval tally {
    variable passed 0
    variable failed 0
    variable misses {}
}

# A case body returns true on success; an error counts as a failure.
proc check {name body} {
    if {[catch {uplevel 1 $body} ok]} {
        puts "FAIL $name: $ok"
        incr tally::failed
    } elseif {[string is true -strict $ok]} {
        puts "ok   $name"
        incr tally::passed
    } else {
        puts "FAIL $name: returned $ok"
        incr tally::failed
    }
}

# A listed miss is a case that is known to fail; it is run and reported, and does not fail the run.
proc known_miss {name reason body} {
    if {[catch {uplevel 1 $body} ok] || ![string is true -strict $ok]} {
        puts "miss $name: $reason"
        lappend tally::misses $name
    } else {
        puts "ok   $name (listed miss now passes: $reason)"
    }
}

# One batch ngspice run of a deck with -D definitions: its exit status and the figures it printed
# as "name = value". ROOT points the deck's includes at the checkout.
proc ngspice_figures {deck defines} {
    global root env
    set env(ROOT) $root
    set arguments {}
    dict for {name value} $defines {
        lappend arguments -D $name=$value
    }
    set status 0
    if {[catch {exec ngspice -b {*}$arguments $deck 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "could not run ngspice: $output"
        }
        set status 1
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures]
}

foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "# [file tail $file]"
    if {[catch {source $file} message]} {
        puts "FAIL [file tail $file]: $message"
        incr tally::failed
    }
}

if {[llength $tally::misses]} {
    puts "listed misses: [join $tally::misses {, }]"
}
puts "$tally::passed passed, $tally::failed failed"
exit [expr {$tally::failed > 0}]
