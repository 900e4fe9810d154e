# Stale parameter check on known pairs of files

set params_root [file dirname [file dirname [file normalize [info script]]]]
set params_script [file join $params_root scripts check_params.tcl]
set params_out [file join $params_root build tests check_params]
file delete -force $params_out

set params_text {corner = tt
vdd = 1.8
temp = 27
r_step = 86.5012 180.3 368.334
knot_i = 5.20701e-06 6.01126e-06 7.06886e-06
compression_n = 11.284
compression_floor = 1.02105
}

# one case: a committed folder and a run folder, each with the corners given as name and text
proc params_case {name committed fresh} {
    global params_out
    set folder [file join $params_out $name]
    file mkdir [file join $folder params] [file join $folder run]
    foreach {corner text} $committed {
        set channel [open [file join $folder params $corner.txt] w]
        puts -nonewline $channel "# $corner: written by make model-params\n$text"
        close $channel
    }
    foreach {corner text} $fresh {
        file mkdir [file join $folder run $corner]
        set channel [open [file join $folder run $corner model_params.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# exit status and stderr of one run
proc params_run {folder args} {
    global params_script
    set status 0
    if {[catch {exec [info nameofexecutable] $params_script [file join $folder params] [file join $folder run] \
            {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $output
}

proc params_changed {from to} {
    global params_text
    string map [list $from $to] $params_text
}

check params_equal_pass {
    set folder [params_case equal [list tt $params_text ss_cold $params_text] [list tt $params_text ss_cold $params_text]]
    lassign [params_run $folder tt ss_cold] status output
    expr {$status == 0}
}

check params_rounding_pass {
    set folder [params_case rounding [list tt $params_text] [list tt [params_changed 11.284 11.2841]]]
    lassign [params_run $folder tt] status output
    expr {$status == 0}
}

check params_different_fails {
    set folder [params_case different [list tt $params_text] [list tt [params_changed 11.284 11.2843]]]
    lassign [params_run $folder tt] status output
    expr {$status == 1 && [string match "*tt: compression_n*" $output]}
}

check params_list_value_fails {
    set folder [params_case list_value [list tt $params_text] [list tt [params_changed 7.06886e-06 7.06986e-06]]]
    lassign [params_run $folder tt] status output
    expr {$status == 1 && [string match "*tt: knot_i*" $output]}
}

check params_sign_fails {
    set folder [params_case sign [list tt $params_text] [list tt [params_changed 1.02105 -1.02105]]]
    lassign [params_run $folder tt] status output
    expr {$status == 1 && [string match "*tt: compression_floor*" $output]}
}

check params_second_corner_fails {
    set stale [params_changed 368.334 368.434]
    set first [params_case second_corner [list tt $params_text ss_hot $params_text] [list tt $params_text ss_hot $stale]]
    set second [params_case first_corner [list tt $params_text ss_hot $params_text] [list tt $stale ss_hot $params_text]]
    lassign [params_run $first tt ss_hot] first_status first_output
    lassign [params_run $second tt ss_hot] second_status second_output
    expr {$first_status == 1 && [string match "*ss_hot: r_step*" $first_output]
          && ![string match "*tt: r_step*" $first_output]
          && $second_status == 1 && [string match "*tt: r_step*" $second_output]
          && ![string match "*ss_hot: r_step*" $second_output]}
}

check params_missing_file_fails {
    set no_fresh [params_case no_fresh [list tt $params_text ff_hot $params_text] [list tt $params_text]]
    set no_committed [params_case no_committed [list tt $params_text] [list tt $params_text ff_hot $params_text]]
    lassign [params_run $no_fresh tt ff_hot] fresh_status fresh_output
    lassign [params_run $no_committed tt ff_hot] committed_status committed_output
    expr {$fresh_status == 1 && [string match "*ff_hot: no file*model_params.txt*" $fresh_output]
          && $committed_status == 1 && [string match "*ff_hot: no file*ff_hot.txt*" $committed_output]}
}

check params_missing_parameter_fails {
    set dropped [params_changed "compression_floor = 1.02105\n" ""]
    set short [params_case short [list tt $params_text] [list tt $dropped]]
    set long [params_case long [list tt $dropped] [list tt $params_text]]
    lassign [params_run $short tt] short_status short_output
    lassign [params_run $long tt] long_status long_output
    expr {$short_status == 1 && [string match "*tt: compression_floor*" $short_output]
          && $long_status == 1 && [string match "*tt: compression_floor*" $long_output]}
}

check params_value_count_fails {
    set folder [params_case count [list tt $params_text] [list tt [params_changed " 368.334" ""]]]
    lassign [params_run $folder tt] status output
    expr {$status == 1 && [string match "*tt: r_step*" $output]}
}

check params_garbled_fails {
    set folder [params_case garbled [list tt $params_text] [list tt [params_changed "temp = 27" "temp 27"]]]
    set empty [params_case empty [list tt $params_text] [list tt ""]]
    lassign [params_run $folder tt] status output
    lassign [params_run $empty tt] empty_status empty_output
    expr {$status == 1 && [string match "*tt:*temp 27*" $output] && $empty_status == 1}
}

check params_no_corner_fails {
    set folder [params_case no_corner [list tt $params_text] [list tt $params_text]]
    lassign [params_run $folder] status output
    expr {$status != 0}
}
