#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints one closing count line.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set misses {}

# A case body returns true on success; an error counts as a failure.
proc check {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} ok]} {
        puts "FAIL $name: $ok"
        incr failed
    } elseif {[string is true -strict $ok]} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name: returned $ok"
        incr failed
    }
}

# A listed miss is a case that is known to fail; it is run and reported, and does not fail the run.
proc known_miss {name reason body} {
    global misses
    if {[catch {uplevel 1 $body} ok] || ![string is true -strict $ok]} {
        puts "miss $name: $reason"
        lappend misses $name
    } else {
        puts "ok   $name (listed miss now passes: $reason)"
    }
}

foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "# [file tail $file]"
    if {[catch {source $file} message]} {
        puts "FAIL [file tail $file]: $message"
        incr failed
    }
}

if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
