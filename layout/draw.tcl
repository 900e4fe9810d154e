# bamboo-bias layout: bias_core, startup, trim_array and mirror_bank
# Run in an empty folder by `make layout`; BLOCKS names the blocks to draw (default: all four).

units microns
snap internal

# kit device, centred on x y
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um \
        [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# straight wire along x or y, centred on its line
proc hwire {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# square contact centred on x y; Magic adds the metal on both sides
proc via {type x y} {
    set size [dict get {viali 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact with its metals grown to the two-edge enclosure of the cut
# Magic grows only the one-edge minimum around a painted cut, which the full rules flag.
proc via_pad {type x y} {
    via $type $x $y
    lassign [dict get {viali {metal1 0.145} via1 {{metal1 metal2} 0.16} via2 {{metal2 metal3} 0.185} via3 {{metal3 metal4} 0.19}} $type] layers h
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# port label on metal in the top cell
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Mirror bank, nine pg copies in one common-centroid array with their cascodes above

proc draw_mirror_bank {} {
    # We draw each 240/3 copy as 16 fingers of 15/3, because a 30 um finger puts its
    # middle more than 15 um from the guard ring taps (LU.3). LVS merges them back.
    set pitch 3.29
    set row_pitch 16.66
    set rows 4
    set lines 1.3

    # copy on each drain contact, left to right
    # Every copy takes two drains a row, placed mirror-wise about the middle, and the
    # middle rows run reversed. All nine copies then share the array's centroid.
    set forward {0 1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1 0}
    set reverse {8 7 6 5 4 3 2 1 0 0 1 2 3 4 5 6 7 8}
    set orders [list $forward $reverse $reverse $forward]

    # cascode row and top edge
    # The cascode guard rings sit 0.33 um above the array's ring, because rings that coincide
    # would stack two unaligned contact rows (licon.2).
    set cascode_pitch 6.3
    set yc [expr {$rows * $row_pitch + 0.5}]
    set top [expr {$yc + 8.6}]

    # copy k rises on metal3 at its cascode
    for {set k 0} {$k < 9} {incr k} {
        set xk($k) [expr {$cascode_pitch * ($k - 4)}]
        set riser($k) [expr {$xk($k) - 0.65}]
    }

    # mirror rows, end fingers are dummies
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $row_pitch}]
        device mirror_row$r sky130_fd_pr__pfet_01v8 0 $y w 15 l 3 nf 38 guard 1

        # guard ring to the outer source contacts
        rect locali -63.165 [expr {$y - 0.3}] -62.425 [expr {$y + 0.3}]
        rect locali 62.425 [expr {$y - 0.3}] 63.165 [expr {$y + 0.3}]

        # supply lines on every source
        # Each via1 on a 0.23 um contact strip gets a metal1 landing, since the strip is
        # narrower than the via (via.5a).
        foreach dy {-6.6 6.6} {
            set yl [expr {$y + $dy}]
            hwire metal2 $yl -62.8 62.8 0.6
            for {set c 0} {$c <= 38} {incr c} {
                if {$c % 2 == 1 || $c == 0 || $c == 38} {
                    set x [expr {($c - 19) * $pitch}]
                    vwire metal1 $x [expr {$yl - 0.03}] [expr {$yl + 0.03}] 0.26
                    via via1 $x $yl
                }
            }
            via via2 -62.0 $yl
            via via2 62.0 $yl
        }

        # drain bus, one line a copy
        for {set k 0} {$k < 9} {incr k} {
            set yl [expr {$y + ($k - 4) * $lines}]
            hwire metal2 $yl -56.2 56.2 0.4
            via via2 $riser($k) $yl
        }
        set j 0
        foreach k [lindex $orders $r] {
            set x [expr {(2 * $j - 17) * $pitch}]
            set yl [expr {$y + ($k - 4) * $lines}]
            vwire metal1 $x [expr {$yl - 0.03}] [expr {$yl + 0.03}] 0.26
            via via1 $x $yl
            incr j
        }
    }

    # gate bands between rows
    for {set r 0} {$r < $rows - 1} {incr r} {
        set y [expr {$r * $row_pitch}]
        set band [expr {$y + $row_pitch / 2.0}]
        rect metal1 -59.055 [expr {$y + 7.705}] 59.055 [expr {$y + 8.955}]

        # dummy gates to the outer source contacts
        rect metal1 -62.625 [expr {$y + 7.705}] -59.385 [expr {$y + 8.955}]
        rect metal1 -62.625 [expr {$y + 7.4}] -62.395 [expr {$y + 9.26}]
        rect metal1 59.385 [expr {$y + 7.705}] 62.625 [expr {$y + 8.955}]
        rect metal1 62.395 [expr {$y + 7.4}] 62.625 [expr {$y + 9.26}]

        via via1 -58.7 $band
        hwire metal2 $band -58.7 -60.9 0.4
        via via2 -60.9 $band
    }

    # pg and supply risers
    vwire metal3 -60.9 [expr {$row_pitch / 2.0}] [expr {$top - 0.2}] 0.4
    vwire metal3 -62.0 -6.6 [expr {$top - 0.2}] 0.4
    vwire metal3 62.0 -6.6 [expr {($rows - 1) * $row_pitch + 6.6}] 0.4
    pin pg metal3 -61.1 [expr {$top - 0.8}] -60.7 $top
    pin vdd metal3 -62.2 [expr {$top - 0.8}] -61.8 $top

    # cascodes, sources on the outer and middle contacts
    set ring [expr {($rows - 1) * $row_pitch + 8.3}]
    for {set k 0} {$k < 9} {incr k} {
        set x $xk($k)
        device cascode$k sky130_fd_pr__pfet_01v8 $x $yc w 15 l 1 nf 4 guard 1

        # ring to the array's ring
        rect locali [expr {$x - 0.3}] $ring [expr {$x + 0.3}] [expr {$yc - 8.3}]

        set ys [expr {$yc - 4}]
        hwire metal2 $ys [expr {$x - 2.58}] [expr {$x + 2.58}] 0.4
        foreach c {0 2 4} {
            set xs [expr {$x + ($c - 2) * 1.29}]
            vwire metal1 $xs [expr {$ys - 0.03}] [expr {$ys + 0.03}] 0.26
            via via1 $xs $ys
        }
        via via2 $riser($k) $ys
        vwire metal3 $riser($k) [expr {($k - 4) * $lines}] $ys 0.4

        set yo [expr {$yc + 4}]
        set xo [expr {$x + 0.65}]
        hwire metal2 $yo [expr {$x - 1.29}] [expr {$x + 1.29}] 0.4
        foreach c {1 3} {
            set xd [expr {$x + ($c - 2) * 1.29}]
            vwire metal1 $xd [expr {$yo - 0.03}] [expr {$yo + 0.03}] 0.26
            via via1 $xd $yo
        }
        via via2 $xo $yo
        vwire metal3 $xo $yo [expr {$top - 0.2}] 0.4
        set name [expr {$k < 8 ? "iout$k" : "ical"}]
        pin $name metal3 [expr {$xo - 0.2}] [expr {$top - 0.8}] [expr {$xo + 0.2}] $top
    }

    # pc on the top gate contacts of copies 0 to 7
    rect metal1 [expr {$xk(0) - 2.415}] [expr {$yc + 7.705}] [expr {$xk(7) + 2.415}] [expr {$yc + 8.0}]

    # pcal on the bottom gate contacts of the ical cascode
    rect metal1 [expr {$xk(8) - 2.415}] [expr {$yc - 8.0}] 33.0 [expr {$yc - 7.705}]

    # calibration switch right of the ical cascode, gates contacted on top only
    set ys [expr {$yc - 2}]
    device pullup sky130_fd_pr__pfet_01v8 31.0 $ys w 1 l 0.15 nf 1 guard 1 botc 0
    device pass sky130_fd_pr__nfet_01v8 34.5 $ys w 1 l 0.15 nf 1 guard 1 botc 0

    # pull-up source and body to the ical cascode's ring
    rect locali 28.265 [expr {$ys - 0.25}] 30.865 [expr {$ys - 0.05}]

    # pcal
    hwire metal1 [expr {$ys - 0.3}] 31.22 34.28 0.3
    via via1 32.75 [expr {$ys - 0.3}]
    vwire metal2 32.75 [expr {$yc - 7.85}] [expr {$ys - 0.3}] 0.4
    via via1 32.75 [expr {$yc - 7.85}]

    # cal_en
    rect metal1 30.855 [expr {$ys + 0.505}] 34.645 [expr {$ys + 0.8}]
    via via1 32.75 [expr {$ys + 0.65}]
    vwire metal2 32.75 [expr {$ys + 0.65}] [expr {$ys + 1.3}] 0.4
    via via2 32.75 [expr {$ys + 1.3}]
    vwire metal3 32.75 [expr {$ys + 1.3}] [expr {$top - 0.2}] 0.4
    pin cal_en metal3 32.55 [expr {$top - 0.8}] 32.95 $top

    # pc
    set yn [expr {$ys - 0.2}]
    set yp [expr {$yc + 7.85}]
    vwire metal1 34.72 [expr {$yn - 0.03}] [expr {$yn + 0.03}] 0.26
    via via1 34.72 $yn
    hwire metal2 $yn 34.72 36.5 0.4
    vwire metal2 36.5 $yn $yp 0.4
    hwire metal2 $yp 21.0 36.5 0.4
    via via1 21.0 $yp
    via via2 36.5 $yp
    vwire metal3 36.5 $yp [expr {$top - 0.2}] 0.4
    pin pc metal3 36.3 [expr {$top - 0.8}] 36.7 $top

    # vss from the pass device's guard ring
    via viali 35.29 $ys
    rect metal1 35.175 [expr {$ys - 0.145}] 38.6 [expr {$ys + 0.145}]
    via via1 38.3 $ys
    vwire metal2 38.3 $ys [expr {$ys + 0.6}] 0.4
    via via2 38.3 [expr {$ys + 0.6}]
    vwire metal3 38.3 [expr {$ys + 0.6}] [expr {$top - 0.2}] 0.4
    pin vss metal3 38.1 [expr {$top - 0.8}] 38.5 $top
}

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
            via_pad via1 $x $yp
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
        via_pad via2 -34.0 $y0
        via_pad via2 -34.0 $y1
        vwire metal3 -34.0 $y0 $y1 0.5
    }

    # taps between rows, right side: t1, t2, t3, then t4 over to M5
    foreach {x y0 y1} [list 34.0 13.2 22.8  34.0 25.2 34.8  35.0 1.2 37.2  36.0 -1.2 37.2] {
        via_pad via2 $x $y0
        if {$x != 36.0} {
            via_pad via2 $x $y1
        }
        vwire metal3 $x $y0 $y1 0.5
    }
    via_pad via3 36.0 37.2
    hwire metal4 37.2 36.0 -16.5 0.6
    via_pad via3 -16.5 37.2
    hwire metal3 37.2 -16.5 -17.5 0.5
    via_pad via2 -17.5 37.2

    # t8 from the cal segment up to the fixed string
    set x [trim_slot_x 19 5]
    foreach yp [list -$pad [expr {2 * $row_pitch - $pad}]] {
        via_pad via1 $x [expr {$yp - 0.45}]
        vwire metal2 $x [expr {$yp - 0.45}] [expr {$yp + 0.45}] 0.4
        via_pad via2 $x [expr {$yp + 0.45}]
    }
    vwire metal3 $x [expr {0.45 - $pad}] [expr {2 * $row_pitch - $pad + 0.45}] 0.5

    # fixed string from row 2 into row 3
    set x2 [trim_slot_x 19 13]
    set x3 [trim_slot_x 9 3]
    set yg [expr {2.5 * $row_pitch}]
    via_pad via1 $x2 [expr {2 * $row_pitch + $pad}]
    vwire metal2 $x2 [expr {2 * $row_pitch + $pad}] $yg 0.4
    hwire metal2 $yg $x2 $x3 0.4
    vwire metal2 $x3 $yg [expr {3 * $row_pitch - $pad}] 0.4
    via_pad via1 $x3 [expr {3 * $row_pitch - $pad}]

    # rs at the top
    set x [trim_slot_x 9 5]
    set yp [expr {3 * $row_pitch + $pad}]
    via_pad via1 $x $yp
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
    via_pad via1 -26.4 [expr {$yp + 0.3}]
    hwire metal2 [expr {$yp + 0.3}] -26.4 -25.8 0.3
    via_pad via2 -25.8 [expr {$yp + 0.3}]

    # cal_en_b down to the M8 gate. The stack sits 0.1 off the join to keep its pad clear of the last stripe.
    set xg [expr {$gate_x(M8) + 0.1}]
    via_pad via1 $xg 0.25
    vwire metal2 $xg -0.25 0.25 0.32
    via_pad via2 $xg -0.25
    vwire metal3 $xg -0.25 [expr {$yp + 0.3}] 0.4
    hwire metal3 [expr {$yp + 0.3}] $xg -25.8 0.4

    # inverter pins
    vwire metal1 -26.0 [expr {$yp + 1.14}] 41.8 0.3
    pin cal_en metal1 -26.15 41.4 -25.85 42.0
    via viali [expr {$xp + 0.79}] $yp
    pin vdd metal1 [expr {$xp + 0.6}] [expr {$yp - 0.5}] [expr {$xp + 1.2}] 42.0
}

# Bias core, pfet mirror row on top with the cascodes and the nfet pair below it

# centre of nfet unit k in the N1/N2 row
proc bias_core_unit_x {k} {
    return [expr {-5.0 + ($k - 5.5) * 5.43}]
}

# units left of the middle have their source on the left, the others on the right
proc bias_core_source_x {k} {
    set side [expr {$k < 6 ? -1 : 1}]
    return [expr {[bias_core_unit_x $k] + $side * 2.145}]
}

proc bias_core_drain_x {k} {
    set side [expr {$k < 6 ? -1 : 1}]
    return [expr {[bias_core_unit_x $k] - $side * 2.145}]
}

proc draw_bias_core {} {
    set pitch 3.29
    set pg_y 7.82
    set pg1_y -7.82
    set supply_y 6.6
    set drain_y [dict create a1 1.3 b1 0.0 a3 -1.3]

    # mirror row: P1, P2 and P3 as 2-finger units of 2 x 15/3, one dummy finger at each end
    # Each group is placed mirror-wise about the middle, so all three share the row's centroid.
    set units {a1 b1 a3 b1 a1 b1 a1 a3 b1 a1 a1 b1 a3 a1 b1 a1 b1 a3 b1 a1}
    device mirror sky130_fd_pr__pfet_01v8 0 0 w 15 l 3 nf 42 guard 1

    # ring to the outer source contacts
    rect locali -69.745 -0.3 -69.005 0.3
    rect locali 69.005 -0.3 69.745 0.3

    # supply lines on every source
    foreach y [list $supply_y -$supply_y] {
        hwire metal2 $y -69.3 69.3 0.6
        for {set c 0} {$c <= 42} {incr c} {
            if {$c % 2 == 1 || $c == 0 || $c == 42} {
                via_pad via1 [expr {($c - 21) * $pitch}] $y
            }
        }
    }

    # drain lines, one a device
    dict for {net y} $drain_y {
        hwire metal2 $y -66.5 62.8 0.4
    }

    # gate lines, P1 on the bottom gate contacts and P2, P3 on the top ones
    hwire metal2 $pg_y -68.0 69.3 0.3
    hwire metal2 $pg1_y -68.0 69.3 0.3

    set j 0
    foreach net $units {
        set c [expr {2 * $j + 2}]
        via_pad via1 [expr {($c - 21) * $pitch}] [dict get $drain_y $net]
        set gate_y [expr {$net eq "a1" ? $pg1_y : $pg_y}]
        foreach f [list [expr {$c - 1}] $c] {
            via_pad via1 [expr {($f - 20.5) * $pitch}] $gate_y
        }
        incr j
    }

    # dummy gates to the outer source contacts
    rect metal1 -69.205 7.4 -68.975 7.935
    rect metal1 -69.205 7.705 -65.965 7.935
    rect metal1 68.975 7.4 69.205 7.935
    rect metal1 65.965 7.705 69.205 7.935

    pin vdd metal2 68.7 6.3 69.3 6.9
    pin pg metal2 68.7 7.67 69.3 7.97
    pin pg1 metal2 68.7 -7.97 69.3 -7.67

    # pfet cascodes under the row, sources on the even contacts
    # The rings sit 0.33 um below the row's ring, because rings that coincide would
    # stack two unaligned contact rows (licon.2).
    set yc -17.16
    set lane [dict create ncd -9.0 ng -9.8 pg -10.6]
    set cascodes {
        cascode_ncd -65.51 2 a3 -66.16 ncd
        cascode_ng -60.5 4 a1 -61.15 ng
        cascode_pg -54.2 4 b1 -54.85 pg
    }
    foreach {name x nf source riser drain} $cascodes {
        device $name sky130_fd_pr__pfet_01v8 $x $yc w 15 l 1 nf $nf guard 1
        rect locali [expr {$x - 0.3}] -8.83 [expr {$x + 0.3}] -8.33

        set half [expr {$nf * 0.645}]
        set source_y [expr {$yc - 4}]
        set drain_line_y [expr {$yc + 4}]
        hwire metal2 $source_y [expr {$x - $half}] [expr {$x + $half}] 0.4
        hwire metal2 $drain_line_y [expr {$x - $half + 1.29}] [expr {$x + $half - 1.29}] 0.4
        for {set c 0} {$c <= $nf} {incr c} {
            set xc [expr {$x + ($c - $nf / 2.0) * 1.29}]
            via_pad via1 $xc [expr {$c % 2 ? $drain_line_y : $source_y}]
        }

        # source from the row's drain line
        set yr [dict get $drain_y $source]
        via_pad via2 $riser $yr
        vwire metal3 $riser $yr $source_y 0.4
        via_pad via2 $riser $source_y

        # drain up to its lane
        vwire metal2 $x $drain_line_y [dict get $lane $drain] 0.4
    }

    # pc on the bottom gate contacts
    set pc_y [expr {$yc - 7.82}]
    hwire metal1 $pc_y -66.52 -40.6 0.23

    # pc diode beside the cascodes, gate contacted on the pc line
    set diode_x -48.85
    set diode_y -21.66
    device diode_pc sky130_fd_pr__pfet_01v8 $diode_x $diode_y w 6 l 2 nf 1 guard 1
    rect metal1 [expr {$diode_x - 1.26}] [expr {$diode_y - 3.435}] [expr {$diode_x - 0.9}] [expr {$diode_y - 2.9}]
    rect locali [expr {$diode_x + 1.06}] [expr {$diode_y - 0.3}] [expr {$diode_x + 1.8}] [expr {$diode_y + 0.3}]
    rect locali -51.135 [expr {$diode_y - 0.3}] [expr {$diode_x - 1.63}] [expr {$diode_y + 0.3}]
    pin pc metal1 -46.5 [expr {$pc_y - 0.115}] -46.1 [expr {$pc_y + 0.115}]

    # lanes from the pfet cascodes to the nfet side
    hwire metal2 [dict get $lane ncd] -65.51 -40.855 0.4
    hwire metal2 [dict get $lane ng] -60.5 -1.85 0.4
    hwire metal2 [dict get $lane pg] -54.2 -6.58 0.4
    pin ncd metal2 -42.2 -9.2 -41.6 -8.8
    pin ng metal2 -3.2 -10.0 -2.6 -9.6

    # pg up to the row's top gate line
    via_pad via2 -6.58 [dict get $lane pg]
    vwire metal3 -6.58 [dict get $lane pg] $pg_y 0.4
    via_pad via2 -6.58 $pg_y

    # N1/N2 row: 2 + 8 units of 1.5/4 with a dummy at each end, rings shared
    set pair_y -19.535
    set rs_y [expr {$pair_y + 2.3}]
    set vss_y [expr {$pair_y - 2.3}]
    set n1d_y [expr {$pair_y + 0.4}]
    set n2d_y [expr {$pair_y - 0.4}]
    set roles {dummy n2 n2 n1 n2 n2 n2 n2 n1 n2 n2 dummy}
    for {set k 0} {$k < 12} {incr k} {
        device unit$k sky130_fd_pr__nfet_01v8 [bias_core_unit_x $k] $pair_y w 1.5 l 4 nf 1 guard 1
    }

    # drains onto the metal3 buses over the row
    hwire metal3 $n1d_y [bias_core_drain_x 3] [bias_core_drain_x 8] 0.4
    hwire metal3 $n2d_y [bias_core_drain_x 1] [bias_core_drain_x 10] 0.4
    for {set k 1} {$k < 11} {incr k} {
        set x [bias_core_drain_x $k]
        set yb [expr {[lindex $roles $k] eq "n1" ? $n1d_y : $n2d_y}]
        via_pad via1 $x $pair_y
        vwire metal2 $x $pair_y $yb 0.4
        via_pad via2 $x $yb
        via_pad via1 [bias_core_source_x $k] $pair_y
    }

    # rs and vss buses
    hwire metal2 $rs_y [bias_core_source_x 1] 30.0 0.4
    hwire metal2 $vss_y -43.0 30.0 0.4
    pin rs metal2 29.4 [expr {$rs_y - 0.2}] 30.0 [expr {$rs_y + 0.2}]
    pin vss metal2 29.4 [expr {$vss_y - 0.2}] 30.0 [expr {$vss_y + 0.2}]

    # N1 sources to vss
    vwire metal2 [bias_core_source_x 3] $pair_y $vss_y 0.3
    vwire metal2 [bias_core_source_x 8] $pair_y $vss_y 0.3

    # N2 sources to rs, one strap a unit
    vwire metal2 [bias_core_source_x 1] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 2] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 4] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 5] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 6] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 7] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 9] $pair_y $rs_y 0.3
    vwire metal2 [bias_core_source_x 10] $pair_y $rs_y 0.3

    # ring to vss at every joint
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {[bias_core_unit_x $k] - 2.715}]
        set yr [expr {$pair_y - 1.535}]
        via_pad viali $x $yr
        vwire metal1 $x $yr $vss_y 0.26
        via_pad via1 $x $vss_y
    }

    # dummies: gate, source and drain to the ring
    foreach k {0 11} {
        set x [bias_core_unit_x $k]
        rect metal1 [expr {$x - 2.26}] [expr {$pair_y - 1.14}] [expr {$x + 2.26}] [expr {$pair_y - 0.91}]
        rect metal1 [expr {$x - 2.26}] [expr {$pair_y - 1.14}] [expr {$x - 2.03}] [expr {$pair_y - 0.7}]
        rect metal1 [expr {$x + 2.03}] [expr {$pair_y - 1.14}] [expr {$x + 2.26}] [expr {$pair_y - 0.7}]
        vwire metal1 $x [expr {$pair_y - 1.535}] [expr {$pair_y - 1.0}] 0.26
        via_pad viali $x [expr {$pair_y - 1.535}]
    }

    # ng on the top gate contacts, up to its lane
    set x [bias_core_unit_x 4]
    hwire metal1 [expr {$pair_y + 1.025}] [expr {[bias_core_unit_x 1] - 1.98}] [expr {[bias_core_unit_x 10] + 1.98}] 0.23
    via_pad via1 $x [expr {$pair_y + 1.025}]
    vwire metal2 $x [expr {$pair_y + 1.025}] [expr {$pair_y + 1.6}] 0.4
    via_pad via2 $x [expr {$pair_y + 1.6}]
    vwire metal3 $x [expr {$pair_y + 1.6}] [dict get $lane ng] 0.4
    via_pad via2 $x [dict get $lane ng]

    # nfet cascodes above the pair, M7 left and M3 right
    set cascode_y [expr {$pair_y + 5.535}]
    foreach {name x drain} {cascode_n2 -8.15 pg cascode_n1 -1.85 ng} {
        device $name sky130_fd_pr__nfet_01v8 $x $cascode_y w 5 l 1 nf 4 guard 1
        rect locali [expr {$x - 2.2}] [expr {$pair_y + 1.535}] [expr {$x - 1.8}] [expr {$cascode_y - 3.33}]
        for {set c 0} {$c <= 4} {incr c} {
            set xc [expr {$x + ($c - 2) * 1.29}]
            via_pad via1 $xc [expr {$c % 2 ? $cascode_y + 1.5 : $cascode_y - 1.5}]
        }
        hwire metal2 [expr {$cascode_y + 1.5}] [expr {$x - 1.29}] [expr {$x + 1.29}] 0.4
        vwire metal2 $x [expr {$cascode_y + 1.5}] [dict get $lane $drain] 0.4
    }

    # M7 source over to n2d, clear of the n1d bus
    hwire metal2 [expr {$cascode_y - 1.5}] -17.5 -5.57 0.4
    via_pad via2 -17.5 [expr {$cascode_y - 1.5}]
    vwire metal3 -17.5 [expr {$cascode_y - 1.5}] $n2d_y 0.4
    via_pad via2 -17.5 $n2d_y

    # M3 source down to n1d
    hwire metal2 [expr {$cascode_y - 1.5}] -4.43 0.73 0.4
    via_pad via2 -2.5 [expr {$cascode_y - 1.5}]
    vwire metal3 -2.5 [expr {$cascode_y - 1.5}] $n1d_y 0.4
    via_pad via2 -2.5 $n1d_y

    # nc on the bottom gate contacts of both cascodes and M11
    set pull_x -43.0
    set nc_y [expr {$cascode_y - 2.82}]
    hwire metal1 $nc_y [expr {$pull_x - 1.98}] 0.565 0.23
    pin nc metal1 -39.5 [expr {$nc_y - 0.115}] -38.9 [expr {$nc_y + 0.115}]

    # M11 and M12 left of the pair
    set m11_y [expr {$nc_y - 0.625}]
    set m12_y -23.5
    device pull_ncd sky130_fd_pr__nfet_01v8 $pull_x $m11_y w 0.7 l 4 nf 1 guard 1
    device pull_pc sky130_fd_pr__nfet_01v8 $pull_x $m12_y w 1.5 l 4 nf 1 guard 1

    # sources to their rings, rings to the vss bus
    rect locali [expr {$pull_x - 2.8}] [expr {$m11_y - 0.2}] [expr {$pull_x - 2.06}] [expr {$m11_y + 0.2}]
    rect locali [expr {$pull_x - 2.8}] [expr {$m12_y - 0.3}] [expr {$pull_x - 2.06}] [expr {$m12_y + 0.3}]
    rect locali [expr {$pull_x + 1.3}] [expr {$m12_y + 1.535}] [expr {$pull_x + 1.7}] [expr {$m11_y - 1.135}]
    via_pad viali [expr {$pull_x + 0.8}] [expr {$m12_y + 1.535}]
    rect metal1 [expr {$pull_x - 0.16}] [expr {$m12_y + 1.39}] [expr {$pull_x + 0.945}] [expr {$vss_y + 0.16}]
    via_pad via1 $pull_x $vss_y

    # M11 drain up to the ncd lane
    set x [expr {$pull_x + 2.145}]
    via_pad via1 $x $m11_y
    vwire metal2 $x $m11_y [expr {$m11_y - 0.5}] 0.4
    via_pad via2 $x [expr {$m11_y - 0.5}]
    vwire metal3 $x [expr {$m11_y - 0.5}] [dict get $lane ncd] 0.4
    via_pad via2 $x [dict get $lane ncd]

    # M12 drain down to the pc line
    via_pad via1 $x $m12_y
    vwire metal2 $x $m12_y $pc_y 0.3
    via_pad via1 $x $pc_y

    # M12 gate from the ng lane
    set x [expr {$pull_x - 1.0}]
    via_pad via1 $x [expr {$m12_y + 1.025}]
    vwire metal2 $x [expr {$m12_y + 1.025}] [expr {$m12_y + 0.6}] 0.4
    via_pad via2 $x [expr {$m12_y + 0.6}]
    vwire metal3 $x [expr {$m12_y + 0.6}] [dict get $lane ng] 0.4
    via_pad via2 $x [dict get $lane ng]
}

# Startup, P devices over N devices with the signal tracks in the channel between them

# terminals on metal1, each dropped on metal2 to one metal3 track
proc startup_net {y points} {
    set xs {}
    foreach {x yt} $points {
        via_pad via1 $x $yt
        vwire metal2 $x $yt $y 0.2
        via_pad via2 $x $y
        lappend xs $x
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
}

# metal2 path through the given corners, with a via1 at both ends
proc startup_jog {points} {
    via_pad via1 [lindex $points 0] [lindex $points 1]
    via_pad via1 [lindex $points end-1] [lindex $points end]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        if {$x0 == $x1} {
            vwire metal2 $x0 $y0 $y1 0.2
        } else {
            hwire metal2 $y0 $x0 $x1 0.2
        }
    }
}

# local interconnect from a contact strip at x + from to the ring at x + to
proc startup_strap {x y from to} {
    set x0 [expr {$x + min($from, $to) - 0.085}]
    set x1 [expr {$x + max($from, $to) + 0.085}]
    rect locali $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# devices of the given outer widths placed left to right with their taps 0.3 apart
proc startup_row {x items} {
    set centres {}
    foreach {name width} $items {
        dict set centres $name [expr {$x + $width / 2.0}]
        set x [expr {$x + $width - 0.06}]
    }
    return $centres
}

proc draw_startup {} {
    # Offsets such as 10.185 or 2.145 are contact and ring positions of the kit
    # generator for these sizes, measured from the device centre.

    # rows
    set ychan 13.0
    set hchan 14.4
    set yp1 [expr {$ychan + $hchan + 2.925}]
    set yp2b [expr {$yp1 + 0.47}]
    set yp2 [expr {$yp2b + 5.83}]
    set yp2t [expr {$yp2b + 11.66}]
    set yp3b [expr {$yp2t + 0.47}]

    # sink stack, eight rows folded in one ring, gates joined in poly
    set xstack 10.98
    set ystack 4.975
    device stack sky130_fd_pr__nfet_01v8 $xstack $ystack w 0.5 l 20 nf 1 m 8 poverlap 1 viagt 100
    for {set r 0} {$r < 8} {incr r} {
        set yrow($r) [expr {$ystack - 3.675 + 1.05 * $r}]
    }

    # rows joined at alternate ends, det at the top left and vss at the bottom left
    foreach {side r} {1 0 -1 1 1 2 -1 3 1 4 -1 5 1 6} {
        set x [expr {$xstack + $side * 10.185}]
        startup_jog [list $x $yrow($r) $x $yrow([expr {$r + 1}])]
    }
    startup_strap $xstack $yrow(0) -10.145 -10.715

    # hold-off pull-down pair, x2 x3 vss
    set xhold 32.88
    set yhold 1.825
    device holdoff sky130_fd_pr__nfet_01v8 $xhold $yhold w 0.5 l 20 nf 1 m 2 poverlap 1 viagt 100
    set x [expr {$xhold + 10.185}]
    startup_jog [list $x [expr {$yhold - 0.525}] $x [expr {$yhold + 0.525}]]
    startup_strap $xhold [expr {$yhold - 0.525}] -10.145 -10.715

    # stack mirror: stk vss chks hs, diode finger on the left
    set xmirror 29.325
    set ymirror 5.64
    device stkmirror sky130_fd_pr__nfet_01v8 $xmirror $ymirror w 2 l 4 nf 3 viagb 100 viagt 100
    rect metal1 [expr {$xmirror - 6.55}] [expr {$ymirror + 0.9}] [expr {$xmirror - 6.2}] [expr {$ymirror + 1.39}]
    rect metal1 [expr {$xmirror - 6.27}] [expr {$ymirror + 1.16}] [expr {$xmirror + 6.27}] [expr {$ymirror + 1.39}]

    # hold-off ring, mirror ring and mirror source to the vss band
    rect metal1 [expr {$xhold - 10.4}] [expr {$yhold + 1.445}] [expr {$xmirror + 6.9}] [expr {$ymirror - 1.67}]
    startup_jog [list [expr {$xmirror - 2.145}] $ymirror [expr {$xmirror - 2.145}] 9.925]
    startup_jog [list [expr {$xmirror + 4.0}] [expr {$ymirror + 1.785}] [expr {$xmirror + 4.0}] 9.925]

    # bottom divider half in a well of its own, body on mid
    set xdivider 40.2
    set ydivider 5.5
    device divlow sky130_fd_pr__pfet_01v8 $xdivider $ydivider w 0.42 l 2 nf 1
    rect metal1 [expr {$xdivider - 1.26}] [expr {$ydivider - 0.645}] [expr {$xdivider - 0.98}] [expr {$ydivider + 0.21}]
    startup_strap $xdivider $ydivider 1.145 1.715
    startup_jog [list [expr {$xdivider - 1.145}] $ydivider [expr {$xdivider - 1.145}] 9.925]
    startup_jog [list [expr {$xdivider + 1.145}] $ydivider [expr {$xdivider + 1.145}] 7.0 42.9 7.0]

    # logic and small N devices, rings on the vss band
    set yn [expr {9.9 + 1.55}]
    set yn_half [expr {9.9 + 1.3}]
    set ncentres [startup_row 2.3 {
        M12 2.96 M23 5.96 M24 5.96 M25 2.11 M30 2.11 M34 2.11 M35 2.11 M38 2.11
        M39 2.11 M46 2.11 M15 2.11 M17 2.11 M44 2.11 M49 2.11 M51 2.11
    }]
    # centres as variables named after the devices
    dict with ncentres {}
    device M12 sky130_fd_pr__nfet_01v8 $M12 $yn w 1 l 1 viagb 100
    startup_strap $M12 $yn 0.645 1.215
    device M23 sky130_fd_pr__nfet_01v8 $M23 [expr {9.9 + 1.4}] w 0.7 l 4 viagb 100
    startup_strap $M23 [expr {9.9 + 1.4}] 2.145 2.715
    device M24 sky130_fd_pr__nfet_01v8 $M24 [expr {9.9 + 1.3}] w 0.5 l 4 viagb 100

    # minimum devices: drain left, source right, gate pad moved right of the gate
    # The unused gate contact is grown, because on its own it is below the metal1 minimum area.
    foreach name {M25 M30 M34 M35 M38 M39 M46} {
        set x [set $name]
        device $name sky130_fd_pr__nfet_01v8 $x $yn w 1 l 0.15 nf 1 viagb 100
        rect metal1 [expr {$x - 0.145}] [expr {$yn + 0.66}] [expr {$x + 0.56}] [expr {$yn + 0.89}]
        rect metal1 [expr {$x - 0.145}] [expr {$yn - 0.95}] [expr {$x + 0.145}] [expr {$yn - 0.66}]
    }
    foreach name {M25 M30 M35 M46} {
        startup_strap [set $name] $yn 0.22 0.79
    }
    foreach name {M15 M17 M44 M49 M51} {
        set x [set $name]
        device $name sky130_fd_pr__nfet_01v8 $x $yn_half w 0.5 l 0.15 nf 1 viagb 100
        rect metal1 [expr {$x - 0.145}] [expr {$yn_half + 0.41}] [expr {$x + 0.56}] [expr {$yn_half + 0.64}]
        rect metal1 [expr {$x - 0.145}] [expr {$yn_half - 0.7}] [expr {$x + 0.145}] [expr {$yn_half - 0.41}]
        startup_strap $x $yn_half 0.22 0.79
    }

    # series nodes of the NAND pull-downs, and x2 down to the hold-off pair
    set source_n [expr {$yn - 0.25}]
    set drain_n [expr {$yn + 0.25}]
    startup_jog [list [expr {$M34 + 0.22}] $source_n [expr {$M35 - 0.22}] $source_n [expr {$M35 - 0.22}] $drain_n]
    startup_jog [list [expr {$M38 + 0.22}] $source_n [expr {$M39 - 0.22}] $source_n [expr {$M39 - 0.22}] $drain_n]
    startup_jog [list [expr {$M39 + 0.22}] $source_n [expr {$M39 + 0.22}] [expr {$yhold + 0.525}] [expr {$xhold - 10.185}] [expr {$yhold + 0.525}]]

    # vss band between the N rows
    rect metal1 0.3 9.57 44.4 10.28

    # logic and small P devices, rings on the lower vdd band
    set yp_logic [expr {$yp1 - 1.33}]
    set yp_short [expr {$yp1 - 1.04}]
    set pcentres [startup_row 4.6 {
        M14 2.11 M16 2.11 M32 2.11 M33 2.11 M36 2.11 M37 2.11 M43 2.11 M48 2.11
        M50 2.11 M20 3.96 M26 2.96 M1819 10.25
    }]
    dict with pcentres {}
    foreach name {M14 M16 M32 M33 M36 M37 M43 M48 M50} {
        set x [set $name]
        device $name sky130_fd_pr__pfet_01v8 $x $yp_logic w 1 l 0.15 nf 1 viagt 100
        startup_strap $x $yp_logic 0.22 0.79
        rect metal1 [expr {$x - 0.145}] [expr {$yp_logic - 0.935}] [expr {$x + 0.56}] [expr {$yp_logic - 0.705}]
        rect metal1 [expr {$x - 0.145}] [expr {$yp_logic + 0.705}] [expr {$x + 0.145}] [expr {$yp_logic + 1.0}]
    }

    # top divider half, a diode
    device M20 sky130_fd_pr__pfet_01v8 $M20 $yp_short w 0.42 l 2 nf 1 viagt 100
    rect metal1 [expr {$M20 - 1.26}] [expr {$yp_short - 0.645}] [expr {$M20 - 0.98}] [expr {$yp_short + 0.21}]
    startup_strap $M20 $yp_short 1.145 1.715

    # stack diode
    device M26 sky130_fd_pr__pfet_01v8 $M26 $yp_logic w 1 l 1 nf 1 viagt 100
    rect metal1 [expr {$M26 - 0.76}] [expr {$yp_logic - 0.935}] [expr {$M26 - 0.48}] [expr {$yp_logic + 0.5}]
    startup_strap $M26 $yp_logic 0.645 1.215

    # injectors: ng vdd nc
    device M1819 sky130_fd_pr__pfet_01v8 $M1819 $yp_short w 0.42 l 4 nf 2 viagt 100
    rect metal1 [expr {$M1819 - 4.125}] [expr {$yp_short - 0.645}] [expr {$M1819 + 4.125}] [expr {$yp_short - 0.415}]
    startup_jog [list $M1819 $yp_short $M1819 $yp1]

    # vdd band between P1 and P2
    rect metal1 0.3 [expr {$yp1 - 0.115}] 45.0 [expr {$yp2b + 0.115}]

    # pfet capacitors, runb on the left finger and hdly on the right
    set xcaps 11.125
    device caps sky130_fd_pr__pfet_01v8 $xcaps $yp2 w 10 l 10 nf 2 viagb 100 viagt 100
    startup_strap $xcaps $yp2 -10.29 -10.86
    startup_strap $xcaps $yp2 10.29 10.86
    startup_jog [list $xcaps [expr {$yp2 - 4.7}] $xcaps $yp2b]

    # loop current copy, det on the odd contacts and dsrc on the even ones
    set xcopy 33.765
    device copy sky130_fd_pr__pfet_01v8 $xcopy $yp2 w 10 l 1.5 nf 12 viagb 100 viagt 100
    for {set i 0} {$i <= 12} {incr i} {
        set x [expr {$xcopy + ($i - 6) * 1.79}]
        via_pad via1 $x [expr {$yp2 + ($i % 2 ? -4.7 : 4.7)}]
    }
    hwire metal2 [expr {$yp2 - 4.7}] [expr {$xcopy - 8.95}] [expr {$xcopy + 8.95}] 0.2
    hwire metal2 [expr {$yp2 + 4.7}] [expr {$xcopy - 10.74}] [expr {$xcopy + 10.74}] 0.2
    rect metal1 [expr {$xcopy - 10.575}] [expr {$yp2 + 5.205}] [expr {$xcopy + 10.575}] [expr {$yp2 + 5.435}]

    # vdd band between P2 and P3, joined to the lower one
    rect metal1 0.3 [expr {$yp2t - 0.115}] 45.0 [expr {$yp3b + 0.115}]
    startup_jog [list 22.2 $yp1 22.2 $yp2t]

    # reference copies: vdd chk vdd chk vdd chks
    set xref 34.78
    set yref [expr {$yp3b + 3.83}]
    device refcopy sky130_fd_pr__pfet_01v8 $xref $yref w 6 l 3 nf 5 viagb 100
    startup_strap $xref $yref -8.225 -8.795
    foreach dx {-1.645 4.935} {
        startup_jog [list [expr {$xref + $dx}] [expr {$yref - 2.7}] [expr {$xref + $dx}] $yp3b]
    }
    rect metal1 [expr {$xref - 8.06}] [expr {$yref - 3.435}] [expr {$xref + 8.06}] [expr {$yref - 3.205}]
    startup_jog [list 28.0 [expr {$yp2 + 5.32}] 28.0 [expr {$yref - 3.32}]]

    # enable switch, four fingers of 5 um: vdd dsrc vdd dsrc vdd
    set xenable 23.985
    set yenable [expr {$yp3b + 3.33}]
    device enable sky130_fd_pr__pfet_01v8 $xenable $yenable w 5 l 0.15 nf 4 viagb 100
    startup_strap $xenable $yenable -0.96 -1.53
    startup_strap $xenable $yenable 0.96 1.53
    foreach dx {-0.48 0.48} {
        set x [expr {$xenable + $dx}]
        via_pad via1 $x [expr {$yenable - 2.3}]
        vwire metal2 $x [expr {$yenable - 2.3}] [expr {$yp2 + 4.7}] 0.2
    }
    startup_jog [list $xenable [expr {$yenable - 2.3}] $xenable $yp3b]
    rect metal1 [expr {$xenable - 1.1}] [expr {$yenable - 2.935}] [expr {$xenable + 0.385}] [expr {$yenable - 2.705}]
    rect metal1 [expr {$xenable - 1.1}] [expr {$yenable + 2.705}] [expr {$xenable + 0.865}] [expr {$yenable + 2.935}]
    startup_jog [list [expr {$xenable - 0.96}] [expr {$yenable - 2.82}] [expr {$xenable - 0.96}] [expr {$yenable + 2.82}]]

    # ng sense pull-ups: vdd nglo nglo2 along the fold
    set xpullup 10.98
    set ypullup [expr {$yp3b + 1.65}]
    device pullup sky130_fd_pr__pfet_01v8 $xpullup $ypullup w 0.5 l 20 nf 1 m 2 poverlap 1 viagb 100
    set x [expr {$xpullup + 10.185}]
    startup_jog [list $x [expr {$ypullup - 0.57}] $x [expr {$ypullup + 0.57}]]
    startup_strap $xpullup [expr {$ypullup - 0.57}] -10.145 -10.715

    # hysteresis delay source: hdly vdd
    set xdelay 8.0
    set ydelay [expr {$ypullup + 3.16}]
    device delay sky130_fd_pr__pfet_01v8 $xdelay $ydelay w 0.42 l 12 nf 1
    startup_strap $xdelay $ydelay 6.145 6.715
    startup_jog [list [expr {$xdelay + 6.145}] $ydelay [expr {$xdelay + 6.145}] $yp2t]
    via_pad via1 [expr {$xdelay - 6.145}] $ydelay

    # one well over all P rows
    rect nwell 0 [expr {$yp1 - 2.925}] 45.34 [expr {$yp3b + 8.095}]

    # chk and chks down the right edge
    foreach dx {-4.935 1.645} {
        via_pad via1 [expr {$xref + $dx}] [expr {$yref + 2.7}]
    }
    hwire metal2 [expr {$yref + 2.7}] [expr {$xref - 4.935}] [expr {$xref + 1.645}] 0.2
    via_pad via2 [expr {$xref + 1.645}] [expr {$yref + 2.7}]
    via_pad via2 45.8 [expr {$yref + 2.7}]
    hwire metal3 [expr {$yref + 2.7}] [expr {$xref + 1.645}] 45.8 0.3
    startup_jog [list [expr {$xref + 8.225}] [expr {$yref + 2.0}] 45.2 [expr {$yref + 2.0}]]

    # pg, nglo2 and hdly above the channel
    startup_net [expr {$ydelay + 0.53}] [list [expr {$xdelay + 0.5}] [expr {$ydelay + 0.53}] 28.0 [expr {$yref - 3.32}]]
    startup_net [expr {$yenable + 2.82}] [list [expr {$xenable + 0.6}] [expr {$yenable + 2.82}] [expr {$xpullup - 10.185}] [expr {$ypullup + 0.57}]]

    # The hdly drop passes over the runb gate strip, so it meets the right gate on metal3.
    set y [expr {$yp2 - 5.32}]
    via_pad via1 12.5 $y
    via_pad via2 12.5 $y
    via_pad via2 [expr {$xdelay - 6.145}] $y
    hwire metal3 $y [expr {$xdelay - 6.145}] 12.5 0.3

    # channel tracks, bottom to top in list order
    # An N rise and a P drop at nearly the same x must not overlap on metal2, so the
    # net of the rise always takes the lower track. The order below keeps every such pair.
    set gate_n [expr {$yn + 0.82}]
    set gate_half [expr {$yn_half + 0.57}]
    set gate_p [expr {$yp_logic - 0.865}]
    set drain_p [expr {$yp_logic - 0.25}]
    set nets [list \
        stk   [list [expr {$M26 - 0.3}] $gate_p [expr {($M35 + $M38) / 2.0}] [expr {$ymirror + 1.275}]] \
        chk   [list [expr {$M32 + 0.4}] $gate_p 45.8 [expr {$yref + 2.7}] [expr {$M23 - 2.145}] 11.3 \
                    [expr {$M24 - 2.145}] 11.2 [expr {$M34 + 0.4}] $gate_n] \
        hx    [list [expr {$M24 + 2.145}] 11.2 [expr {$M25 - 0.22}] $drain_n] \
        mid   [list $M20 [expr {$yp_short - 0.53}] [expr {$M23 + 0.5}] 11.97 [expr {$M24 + 0.5}] 11.77 42.9 7.0] \
        okq   [list [expr {$M32 - 0.22}] $drain_p [expr {$M33 - 0.22}] $drain_p [expr {$M36 + 0.4}] $gate_p \
                    [expr {$M34 - 0.22}] $drain_n [expr {$M38 + 0.4}] $gate_n] \
        hys   [list [expr {$M50 - 0.22}] $drain_p [expr {$M25 + 0.4}] $gate_n [expr {$M30 + 0.4}] $gate_n [expr {$M51 - 0.22}] $yn_half] \
        vdd   [list 1.8 [expr {$ystack + 4.2}] 43.5 $yp1] \
        hs    [list [expr {$M30 - 0.22}] $drain_n [expr {$xmirror + 6.435}] [expr {$ymirror + 0.7}]] \
        det   [list 0.795 $yrow(7) [expr {$M15 + 0.4}] $gate_half [expr {$M14 + 0.4}] $gate_p 41.5 [expr {$yp2 - 4.7}]] \
        nglo2 [list [expr {$xpullup - 10.185}] [expr {$ypullup + 0.57}] [expr {$M12 - 0.645}] $drain_n] \
        vss   [list 3.0 [expr {$ypullup + 1.14}] 44.0 9.925] \
        runb  [list [expr {$M36 - 0.22}] $drain_p [expr {$M37 - 0.22}] $drain_p [expr {$M43 + 0.4}] $gate_p 4.4 [expr {$yp2 - 5.32}] \
                    [expr {$M38 - 0.22}] $drain_n [expr {$M46 + 0.4}] $gate_n [expr {$M44 + 0.4}] $gate_half] \
        ng    [list [expr {$M1819 - 4.29}] $yp_short [expr {$M12 + 0.1}] $gate_n [expr {($M44 + $M49) / 2.0}] [expr {$yhold + 1.05}]] \
        on    [list [expr {$M16 - 0.22}] $drain_p [expr {$M37 + 0.4}] $gate_p [expr {$M1819 + 2.0}] [expr {$yp_short - 0.53}] \
                    [expr {$M17 - 0.22}] $yn_half [expr {$M39 + 0.4}] $gate_n] \
        run   [list [expr {$M43 - 0.22}] $drain_p [expr {$M44 - 0.22}] $yn_half] \
        hdly  [list [expr {$M48 + 0.4}] $gate_p [expr {$xdelay - 6.145}] $ydelay [expr {$M46 - 0.22}] $drain_n [expr {$M49 + 0.4}] $gate_half] \
        hdlyb [list [expr {$M48 - 0.22}] $drain_p [expr {$M50 + 0.4}] $gate_p [expr {$M49 - 0.22}] $yn_half [expr {$M51 + 0.4}] $gate_half] \
        detb  [list [expr {$M14 - 0.22}] $drain_p [expr {$M16 + 0.4}] $gate_p [expr {$M15 - 0.22}] $yn_half [expr {$M17 + 0.4}] $gate_half] \
        chks  [list [expr {$M33 + 0.4}] $gate_p 45.2 [expr {$yref + 2.0}] [expr {$M35 + 0.4}] $gate_n [expr {$xmirror + 2.145}] [expr {$ymirror + 0.7}]] \
        nc    [list [expr {$M1819 + 4.29}] $yp_short]]
    set y [expr {$ychan + 0.4}]
    foreach {net points} $nets {
        set track($net) $y
        startup_net $y $points
        set y [expr {$y + 0.7}]
    }

    # pins
    pin vdd metal1 0.3 [expr {$yp1 - 0.115}] 1.0 [expr {$yp2b + 0.115}]
    pin vss metal1 0.3 9.57 1.0 10.28
    foreach net {ng nc run} {
        hwire metal3 $track($net) 30.0 46.2 0.3
        pin $net metal3 45.6 [expr {$track($net) - 0.15}] 46.2 [expr {$track($net) + 0.15}]
    }
    set y [expr {$ydelay + 0.53}]
    hwire metal3 $y 0.3 [expr {$xdelay + 0.5}] 0.3
    pin pg metal3 0.0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}

# main
set blocks {bias_core startup trim_array mirror_bank}
if {[info exists env(BLOCKS)] && $env(BLOCKS) ne ""} {
    set blocks $env(BLOCKS)
}
foreach block $blocks {
    cellname create $block
    load $block
    draw_$block
    select top cell
    gds write $block.gds
}
quit -noprompt
