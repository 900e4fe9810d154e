#!/usr/bin/env tclsh
# Model bench: characterise the blocks at one corner, write the model's parameters, then check the model against the loop

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set temperature $env(SIGNOFF_TEMP)

# ngspice reads ROOT from the environment in nested includes
set env(ROOT) $root

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

proc fail {message} {
    puts stderr "model bench ($::corner): $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# loop cells: the configuration's leaf views under the loop's own subcircuit
# The loop's leaf includes are dropped, as signoff drops them from a deck, so the extracted views serve.
set loop_cells "* loop cells for the model bench\n.include $env(SIGNOFF_NETLIST)\n"
foreach line [split [read_file [file join $root spice bias_loop.spice]] \n] {
    if {![string match -nocase .include* $line]} {
        append loop_cells $line \n
    }
}
write_file [file join $dir loop_cells.spice] $loop_cells
write_file [file join $dir .spiceinit] "set num_threads=1\n"

# deck from a bench: title, corner header, loop cells, then the bench less its loop include
proc bench_deck {source name} {
    global root dir env
    set lines [split [read_file [file join $root $source]] \n]
    set deck "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include [file join $dir loop_cells.spice]\n"
    foreach line [lrange $lines 1 end] {
        set trimmed [string trim $line]
        if {[string match {.include $ROOT/spice/bias_loop.spice} $trimmed]
                || [string match {.include $ROOT/build/xschem/*} $trimmed]} {
            continue
        }
        append deck [string map [list {$ROOT} $root] $line] \n
    }
    set path [file join $dir $name.sp]
    write_file $path $deck
    return $path
}

# one ngspice run; its log must hold no error and every figure that is asked for
proc run_deck {source name figures} {
    global dir
    set deck [bench_deck $source $name]
    set log [file join $dir $name.log]
    set status [catch {exec ngspice -b -o $log $deck 2>@1} message]
    set text [read_file $log]
    if {$status} {
        fail "ngspice failed on $name: [string range $message 0 300]"
    }
    if {[regexp -line -nocase {^.*(error|fatal|singular matrix|timestep too small).*$} $text found]} {
        fail "ngspice reported on $name: [string trim $found]"
    }
    set values [dict create]
    foreach {all key value} [regexp -all -inline -line {^([A-Za-z_0-9 ]+?) = (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            fail "$name printed $key = $value"
        }
        dict set values $key $value
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            fail "$name did not print $figure"
        }
    }
    return $values
}

cd $dir

# trim string alone
set trim [run_deck benches/model/trim.sp trim {r_code1 r_code2 r_code3 r_code4 r_code8 r_code16 r_code32 r_code96 r_code1_cal}]
set resistance [dict create]
foreach code {1 2 3 4 8 16 32 96} {
    dict set resistance $code [dict get $trim r_code$code]
}
if {[catch {trim_steps $resistance} string]} {
    fail $string
}
lassign $string r_zero r_step
set r_half [expr {[dict get $trim r_code1_cal] - [dict get $trim r_code1]}]

# start-up time from the start-up bench
# The bench prints the end of its 100 us window for a loop that never starts. Then no model is
# fitted and no parameter file is written, and the start-up time is the only figure printed, so
# that the model's start-up row fails on it and model_agreement has no value.
set startup [run_deck benches/startup.sp startup {core_us}]
set t_start_us [dict get $startup core_us]
if {$t_start_us >= 100} {
    puts stderr "model bench ($corner): the loop did not start within the start-up bench's window"
    puts "t_start_us = [format %.3f $t_start_us]"
    exit 0
}

# core current against R_S at the knots at four supplies, supply sensitivity
set knots {8 24 40 56 72 88 104 120}
set knot_supply 1.98
set knot_millivolts {1620 1710 1800 1980}
set own_millivolts [expr {round($vdd * 1000)}]
if {$own_millivolts ni $knot_millivolts} {
    fail "the corner's supply $vdd V is not one of the knots' supplies"
}
set figures {i_supply_low i_supply_mid i_supply_high}
foreach code $knots {
    foreach millivolts $knot_millivolts {
        lappend figures "knot $code $millivolts"
    }
}
set core [run_deck benches/model/characterise.sp characterise $figures]
dict with core {
    set sensitivity [expr {($i_supply_high - $i_supply_low) / $i_supply_mid / ((1.98 - 1.62) / 1.8)}]
}
set knot_r {}
foreach code $knots {
    lappend knot_r [string_resistance $r_zero $r_step $code]
}
set knot_currents [dict create]
foreach millivolts $knot_millivolts {
    dict set knot_currents [expr {$millivolts / 1000.0}] [lmap code $knots {dict get $core "knot $code $millivolts"}]
}

# soft limit from the knots at every supply, then the law's knots with the limit taken out
if {[catch {compression_fit $knot_r $knot_currents $sensitivity $knot_supply} compression]} {
    fail $compression
}
lassign $compression compression_n compression_slope compression_floor
set knot_i {}
foreach resistance $knot_r current [dict get $knot_currents $knot_supply] {
    if {[catch {unlimited $current $resistance $knot_supply {*}$compression} law]} {
        fail $law
    }
    lappend knot_i $law
}

# supply monitor thresholds from the monitor bench
set monitor_figures {por_rise por_fall por_delay_us ok_rise ok_fall high_rise high_fall vref_low}
set monitor [run_deck benches/monitor.sp monitor $monitor_figures]

# parameters, every number to six significant digits
# mean of the eight outputs printed under key, and the model's worst error against them
proc against_outputs {check key model what} {
    set transistors {}
    for {set output 0} {$output < 8} {incr output} {
        lappend transistors [dict get $check "$key $output"]
    }
    if {[catch {worst_error $model $transistors} worst]} {
        fail "$what: $worst"
    }
    return [list [expr {[tcl::mathop::+ {*}$transistors] / 8}] $worst]
}

proc printed {values} {
    lmap value $values {format %.6g $value}
}
set params "corner = $corner\n"
foreach {name value} [list vdd $vdd temp $temperature r_zero $r_zero r_step $r_step \
        r_half $r_half knot_code $knots knot_r $knot_r knot_i $knot_i knot_supply $knot_supply \
        compression_n $compression_n compression_slope $compression_slope compression_floor $compression_floor \
        s $sensitivity t_start_us $t_start_us] {
    append params "$name = [printed $value]\n"
}
foreach name $monitor_figures {
    append params "$name = [printed [dict get $monitor $name]]\n"
}
write_file model_params.txt $params

# model's law in Icarus
set sources [list [file join $root model bias_model.sv] [file join $root benches model model_law_tb.sv]]
if {[catch {exec iverilog -g2012 -o model_law.vvp {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n model_law.vvp 2>@1} output]} {
    fail "the model's run failed: $output"
}
set law [dict create]
set rows "code,r_ohm,i_model_ua\n"
foreach {all code resistance current} [regexp -all -inline -line {^law (\d+) (\S+) (\S+) \S+$} $output] {
    dict set law $code $current
    append rows [format "%d,%.1f,%.5f\n" $code $resistance [expr {$current * 1e6}]]
}
if {[dict size $law] != 128} {
    fail "the model printed [dict size $law] codes, not 128"
}
write_file law.csv $rows
set model_ends [dict create]
foreach {all code millivolts current} [regexp -all -inline -line {^end (\d+) (\d+) (\S+)$} $output] {
    dict set model_ends "$code $millivolts" $current
}
if {[dict size $model_ends] != 6} {
    fail "the model printed [dict size $model_ends] currents at the supply ends, not 6"
}

# loop at the checked codes, every output against the model, at the corner's supply and both ends
set figures {}
foreach code {0 64 127} {
    for {set output 0} {$output < 8} {incr output} {
        lappend figures "check $code $output"
        foreach millivolts {1620 1980} {
            lappend figures "end $code $millivolts $output"
        }
    }
}
set check [run_deck benches/model/check.sp check $figures]
set error_pct 0
set rows "code,role,i_transistor_ua,i_model_ua,error_pct\n"
foreach code $knots {
    set model [dict get $law $code]
    set transistor [dict get $core "knot $code $own_millivolts"]
    append rows [format "%d,fit,%.5f,%.5f,%.4f\n" $code [expr {$transistor * 1e6}] [expr {$model * 1e6}] \
        [expr {100 * ($model / $transistor - 1)}]]
}
foreach code {0 64 127} {
    set model [dict get $law $code]
    lassign [against_outputs $check "check $code" $model "code $code"] mean worst
    append rows [format "%d,check,%.5f,%.5f,%.4f\n" $code [expr {$mean * 1e6}] [expr {$model * 1e6}] $worst]
    set error_pct [expr {max($error_pct, abs($worst))}]
}
write_file checks.csv $rows

# supply ends other than the corner's own
set errors {}
set rows "code,vdd,i_transistor_ua,i_model_ua,error_pct\n"
foreach millivolts {1620 1980} {
    foreach code {0 64 127} {
        set model [dict get $model_ends "$code $millivolts"]
        lassign [against_outputs $check "end $code $millivolts" $model "code $code at $millivolts mV"] \
            mean worst
        append rows [format "%d,%.2f,%.5f,%.5f,%.4f\n" $code [expr {$millivolts / 1000.0}] \
            [expr {$mean * 1e6}] [expr {$model * 1e6}] $worst]
        lappend errors [list [expr {$millivolts / 1000.0}] $worst]
    }
}
write_file ends.csv $rows
if {[catch {worst_at_ends $errors $vdd} error_ends_pct]} {
    fail $error_ends_pct
}

# loop against temperature at code 64, the model at the corner's own temperature
# The corner's temperature comes from the check at code 64 where the sweep misses it.
set sweep {}
foreach line [lrange [split [read_file model_temp.txt] \n] 1 end] {
    if {[llength $line] == 2} {
        lappend sweep [lindex $line 0] [lindex $line 1]
    }
}
if {[llength $sweep] != 36} {
    fail "model_temp.txt holds [expr {[llength $sweep] / 2}] temperatures, not 18"
}
set model64 [format %.5f [expr {[dict get $law 64] * 1e6}]]
set rows "temp_c,i_transistor_ua,i_model_ua\n"
set placed 0
foreach {point current} $sweep {
    if {!$placed && $temperature < $point - 0.01} {
        set average [expr {[tcl::mathop::+ {*}[lmap output {0 1 2 3 4 5 6 7} {dict get $check "check 64 $output"}]] / 8}]
        append rows [format "%g,%.5f,%s\n" $temperature [expr {$average * 1e6}] $model64]
        set placed 1
    }
    set model ""
    if {abs($point - $temperature) < 0.01} {
        set model $model64
        set placed 1
    }
    append rows [format "%g,%.5f,%s\n" $point [expr {$current * 1e6}] $model]
}
if {!$placed} {
    fail "corner temperature $temperature lies outside the sweep"
}
write_file temp.csv $rows

puts "i64_ua = [format %.4f [expr {[dict get $law 64] * 1e6}]]"
puts "s = [format %.5f $sensitivity]"
puts "t_start_us = [format %.3f $t_start_us]"
puts "error_pct = [format %.4f $error_pct]"
puts "error_ends_pct = [format %.4f [expr {abs($error_ends_pct)}]]"
