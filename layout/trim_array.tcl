# Trim array, a binary-weighted res_high_po string with each switch at the end of its row

# units in series from one net to another, the first one entered on side "top" or "bottom"
proc trim_series {from to count side} {
    set units {}
    set net $from
    for {set k 0} {$k < $count} {incr k} {
        set next [expr {$k == $count - 1 ? $to : "$from-$to-$k"}]
        if {$side eq "top"} {
            lappend units [list $net $next]
            set side bottom
        } else {
            lappend units [list $next $net]
            set side top
        }
        set net $next
    }
    return $units
}

# via with both metals grown to the two-edge enclosure of the cut
proc trim_via {type x y} {
    via $type $x $y
    lassign [dict get {via1 {metal1 metal2 0.16} via2 {metal2 metal3 0.185} via3 {metal3 metal4 0.19}} $type] lower upper h
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc trim_parallel {top bottom count} {
    return [lrepeat $count [list $top $bottom]]
}

# unit centre in a row of n slots centred on x = 0
proc trim_slot_x {n slot} {
    return [expr {($slot - ($n - 1) / 2.0) * 3.33}]
}

proc draw_trim_array {} {
    set row_pitch 12.0
    set pad 3.6725
    set bus 1.2
    set edge 32.6
    set left -49.63
    set right 43.87

    # unit rows from the bottom, each unit {top bottom}, with a vss dummy at both ends
    set rows [list \
        [concat [trim_parallel t7 t8 16] {{t3 t4}}] \
        [concat [trim_parallel t6 t7 8] [trim_series vss t1 8 top]] \
        [concat [trim_parallel t5 t6 4] [trim_series t8 f3 9 bottom] [trim_series t2 t1 4 bottom]] \
        [concat [trim_parallel t4 t5 2] [trim_series f3 rs 3 bottom] [trim_series t2 t3 2 top]]]

    set r 0
    foreach units $rows {
        set units [concat {{vss vss}} $units {{vss vss}}]
        set n [llength $units]
        set size($r) $n
        set y [expr {$r * $row_pitch}]
        device units$r sky130_fd_pr__res_high_po_2p85 0 $y l 5.35 nx $n m 1

        # straps between equal pads, vss pads to the ring
        for {set j 0} {$j < $n} {incr j} {
            set x [trim_slot_x $n $j]
            foreach net [lindex $units $j] dir {1 -1} {
                set yp [expr {$y + $dir * $pad}]
                if {$j < $n - 1 && $net eq [lindex $units [expr {$j + 1}] [expr {$dir > 0 ? 0 : 1}]]} {
                    rect metal1 [expr {$x + 1.4}] [expr {$yp - 1.0}] [expr {$x + 1.93}] [expr {$yp + 1.0}]
                }
                if {$net eq "vss"} {
                    set yr [expr {$y + $dir * 5.32}]
                    rect metal1 [expr {$x - 1.405}] [expr {min($yp, $yr) - 0.145}] [expr {$x + 1.405}] [expr {max($yp, $yr) + 0.145}]
                    foreach dx {-0.8 0 0.8} {
                        via viali [expr {$x + $dx}] $yr
                    }
                }
            }
        }
        incr r
    }

    # switches: name row side fingers gate, then {slot side} reached by the upper and lower bus
    set switches {
        M8 0 left 32 cal_en_b {1 top} {1 bottom}
        M7 1 left 20 code0 {1 top} {1 bottom}
        M6 2 left 20 code1 {1 top} {1 bottom}
        M5 3 left 20 code2 {1 top} {1 bottom}
        M4 0 right 20 code3 {17 top} {17 bottom}
        M1 1 right 20 code6 {16 top} {9 top}
        M2 2 right 20 code5 {14 bottom} {17 bottom}
        M3 3 right 20 code4 {7 top} {6 top}
    }
    foreach {name r side nf gate upper lower} $switches {
        set y [expr {$r * $row_pitch}]
        set span [expr {0.24 * $nf}]
        set dir [expr {$side eq "left" ? -1 : 1}]
        set c [expr {$dir * ($edge + $span + 0.835)}]
        device $name sky130_fd_pr__nfet_01v8 $c $y w 5 l 0.15 nf $nf guard 1
        set outer [expr {$c + $dir * $span}]

        # gate strips joined on the array side
        set join [expr {$c - $dir * ($span + 0.42)}]
        foreach dy {2.88 -2.88} {
            hwire metal1 [expr {$y + $dy}] [expr {$c - $span}] [expr {$c + $span}] 0.44
            hwire metal1 [expr {$y + $dy}] $join [expr {$c - $dir * $span}] 0.44
        }
        # The join is kept narrow to clear the via pad on the last stripe.
        vwire metal1 $join [expr {$y - 2.88}] [expr {$y + 2.88}] 0.2
        set gate_x($name) $join

        # even stripes on the upper bus, odd on the lower
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$c - $span + 0.48 * $i}]
            set ys [expr {$y + ($i % 2 ? -$bus : $bus)}]
            via via1 $xs $ys
            rect metal1 [expr {$xs - 0.16}] [expr {$ys - 0.13}] [expr {$xs + 0.16}] [expr {$ys + 0.13}]
        }
        foreach reach [list $upper $lower] dy [list $bus -$bus] {
            lassign $reach slot pad_side
            set x [trim_slot_x $size($r) $slot]
            set yb [expr {$y + $dy}]
            set yp [expr {$y + ($pad_side eq "top" ? $pad : -$pad)}]
            hwire metal2 $yb $outer $x 0.6
            vwire metal2 $x $yb $yp 0.6
            trim_via via1 $x $yp
        }

        # code pins at the block side
        if {$gate ne "cal_en_b"} {
            set xe [expr {$side eq "left" ? $left : $right}]
            hwire metal1 [expr {$y + 2.88}] $outer $xe 0.44
            pin $gate metal1 [expr {$xe - 0.3}] [expr {$y + 2.66}] [expr {$xe + 0.3}] [expr {$y + 3.1}]
        }
    }

    # taps between rows, left side
    for {set r 0} {$r < 3} {incr r} {
        set y0 [expr {$r * $row_pitch + $bus}]
        set y1 [expr {($r + 1) * $row_pitch - $bus}]
        trim_via via2 -34.0 $y0
        trim_via via2 -34.0 $y1
        vwire metal3 -34.0 $y0 $y1 0.5
    }

    # taps between rows, right side: t1, t2, t3, then t4 over to M5
    foreach {x y0 y1} [list 34.0 13.2 22.8  34.0 25.2 34.8  35.0 1.2 37.2  36.0 -1.2 37.2] {
        trim_via via2 $x $y0
        if {$x != 36.0} {
            trim_via via2 $x $y1
        }
        vwire metal3 $x $y0 $y1 0.5
    }
    trim_via via3 36.0 37.2
    hwire metal4 37.2 36.0 -16.5 0.6
    trim_via via3 -16.5 37.2
    hwire metal3 37.2 -16.5 -17.5 0.5
    trim_via via2 -17.5 37.2

    # t8 from the cal segment up to the fixed string
    set x [trim_slot_x 19 5]
    foreach yp [list -$pad [expr {2 * $row_pitch - $pad}]] {
        trim_via via1 $x [expr {$yp - 0.45}]
        vwire metal2 $x [expr {$yp - 0.45}] [expr {$yp + 0.45}] 0.4
        trim_via via2 $x [expr {$yp + 0.45}]
    }
    vwire metal3 $x [expr {0.45 - $pad}] [expr {2 * $row_pitch - $pad + 0.45}] 0.5

    # fixed string from row 2 into row 3
    set x2 [trim_slot_x 19 13]
    set x3 [trim_slot_x 9 3]
    set yg [expr {2.5 * $row_pitch}]
    trim_via via1 $x2 [expr {2 * $row_pitch + $pad}]
    vwire metal2 $x2 [expr {2 * $row_pitch + $pad}] $yg 0.4
    hwire metal2 $yg $x2 $x3 0.4
    vwire metal2 $x3 $yg [expr {3 * $row_pitch - $pad}] 0.4
    trim_via via1 $x3 [expr {3 * $row_pitch - $pad}]

    # rs at the top
    set x [trim_slot_x 9 5]
    set yp [expr {3 * $row_pitch + $pad}]
    trim_via via1 $x $yp
    vwire metal2 $x $yp 41.7 0.4
    pin rs metal2 [expr {$x - 0.3}] 41.4 [expr {$x + 0.3}] 42.0

    # vss from M1 to the right side
    hwire metal2 [expr {$row_pitch - $bus}] 40.0 $right 0.6
    pin vss metal2 [expr {$right - 0.6}] [expr {$row_pitch - $bus - 0.3}] $right [expr {$row_pitch - $bus + 0.3}]

    # row rings joined across the gaps
    foreach r {0 1 2} x {0 1.665 0} {
        set y0 [expr {$r * $row_pitch + 5.32}]
        set y1 [expr {($r + 1) * $row_pitch - 5.32}]
        vwire metal1 $x $y0 $y1 0.29
        via viali $x $y0
        via viali $x $y1
    }

    # cal_en inverter beside the top row
    set xn -28.0
    set xp -24.0
    set yp 39.5
    set yn [expr {$yp + 0.52}]
    device M10 sky130_fd_pr__nfet_01v8 $xn $yn w 1 l 0.15 nf 1 guard 1 botc 0
    device M9 sky130_fd_pr__pfet_01v8 $xp $yp w 2 l 0.15 nf 1 guard 1 botc 0

    # sources to the rings
    rect metal1 [expr {$xn - 0.365}] [expr {$yn - 1.275}] [expr {$xn - 0.075}] [expr {$yn - 0.5}]
    via viali [expr {$xn - 0.22}] [expr {$yn - 1.13}]
    rect metal1 [expr {$xp + 0.075}] [expr {$yp - 1.8}] [expr {$xp + 0.365}] [expr {$yp - 1.0}]
    via viali [expr {$xp + 0.22}] [expr {$yp - 1.655}]

    # The M10 ring sits on its own tap, so it is strapped to the top row ring in metal.
    vwire metal1 [expr {$xn - 0.22}] [expr {$yn - 1.13}] 37.0 0.29
    hwire metal1 37.0 [expr {$xn - 0.22}] -15.31 0.29
    via viali -15.31 37.0

    # gates and drains
    hwire metal1 [expr {$yp + 1.14}] [expr {$xn - 0.145}] [expr {$xp + 0.145}] 0.23
    hwire metal1 [expr {$yp + 0.3}] [expr {$xn + 0.22}] [expr {$xp - 0.22}] 0.3
    trim_via via1 -26.4 [expr {$yp + 0.3}]
    hwire metal2 [expr {$yp + 0.3}] -26.4 -25.8 0.3
    trim_via via2 -25.8 [expr {$yp + 0.3}]

    # cal_en_b down to the M8 gate. The stack sits 0.1 off the join to keep its pad clear of the last stripe.
    set xg [expr {$gate_x(M8) + 0.1}]
    trim_via via1 $xg 0.25
    vwire metal2 $xg -0.25 0.25 0.32
    trim_via via2 $xg -0.25
    vwire metal3 $xg -0.25 [expr {$yp + 0.3}] 0.4
    hwire metal3 [expr {$yp + 0.3}] $xg -25.8 0.4

    # inverter pins
    vwire metal1 -26.0 [expr {$yp + 1.14}] 41.8 0.3
    pin cal_en metal1 -26.15 41.4 -25.85 42.0
    via viali [expr {$xp + 0.79}] $yp
    pin vdd metal1 [expr {$xp + 0.6}] [expr {$yp - 0.5}] [expr {$xp + 1.2}] 42.0
}
