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
        if {$k < 8} {
            vwire metal3 $xo $yo [expr {$top - 0.2}] 0.4
            pin iout$k metal3 [expr {$xo - 0.2}] [expr {$top - 0.8}] [expr {$xo + 0.2}] $top
        }
    }

    # pc on the top gate contacts of all nine cascodes
    rect metal1 [expr {$xk(0) - 2.415}] [expr {$yc + 7.705}] [expr {$xk(8) + 2.415}] [expr {$yc + 8.0}]

    # ical switch right of the ical cascode, gate contacted on top only
    set ys [expr {$yc - 2}]
    device pass sky130_fd_pr__nfet_01v8 34.5 $ys w 1 l 0.15 nf 1 guard 1 botc 0

    # ical cascode's drain down to the switch
    set xd [expr {$xk(8) + 0.65}]
    set yw [expr {$ys - 0.3}]
    vwire metal3 $xd $yw [expr {$yc + 4}] 0.4
    via via2 $xd $yw
    hwire metal2 $yw $xd 32.75 0.4
    via via1 32.75 $yw
    hwire metal1 $yw 32.3 34.28 0.3

    # cal_soft
    rect metal1 32.3 [expr {$ys + 0.505}] 34.645 [expr {$ys + 0.8}]
    via via1 32.75 [expr {$ys + 0.65}]
    vwire metal2 32.75 [expr {$ys + 0.65}] [expr {$ys + 1.3}] 0.4
    via via2 32.75 [expr {$ys + 1.3}]
    vwire metal3 32.75 [expr {$ys + 1.3}] [expr {$top - 0.2}] 0.4
    pin cal_soft metal3 32.55 [expr {$top - 0.8}] 32.95 $top

    # ical from the switch to the top edge
    set yn [expr {$ys - 0.2}]
    vwire metal1 34.72 [expr {$yn - 0.03}] [expr {$yn + 0.03}] 0.26
    via via1 34.72 $yn
    hwire metal2 $yn 34.72 35.5 0.4
    via via2 35.5 $yn
    vwire metal3 35.5 $yn [expr {$top - 0.2}] 0.4
    pin ical metal3 35.3 [expr {$top - 0.8}] 35.7 $top

    # pc
    set yp [expr {$yc + 7.85}]
    hwire metal2 $yp 21.0 36.5 0.4
    via via1 21.0 $yp
    via via2 36.5 $yp
    vwire metal3 36.5 $yp [expr {$top - 0.2}] 0.4
    pin pc metal3 36.3 [expr {$top - 0.8}] 36.7 $top

    # vss from the switch's guard ring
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

# bit inverter: nfet at xn, pfet 4 um further in direction dir, drains facing each other,
# as the cal_en inverter is drawn; the input is the gate join at yp + 1.14, the output the drain join
proc trim_inverter {nname pname xn yp dir} {
    set xp [expr {$xn + 4.0 * $dir}]
    set yn [expr {$yp + 0.52}]
    device $nname sky130_fd_pr__nfet_01v8 $xn $yn w 1 l 0.15 nf 1 guard 1 botc 0
    device $pname sky130_fd_pr__pfet_01v8 $xp $yp w 2 l 0.15 nf 1 guard 1 botc 0

    # sources to the rings, on the outer stripes
    set x0 [expr {$xn - $dir * 0.365}]
    set x1 [expr {$xn - $dir * 0.075}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$yn - 1.275}] [expr {max($x0, $x1)}] [expr {$yn - 0.5}]
    via viali [expr {$xn - $dir * 0.22}] [expr {$yn - 1.13}]
    # the nfet's ring up to the vss rail on metal3, since the substrate alone does not join it
    via_pad via1 [expr {$xn - $dir * 0.22}] [expr {$yn - 1.13}]
    via_pad via2 [expr {$xn - $dir * 0.22}] [expr {$yn - 1.13}]
    set x0 [expr {$xp + $dir * 0.075}]
    set x1 [expr {$xp + $dir * 0.365}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$yp - 1.8}] [expr {max($x0, $x1)}] [expr {$yp - 1.0}]
    via viali [expr {$xp + $dir * 0.22}] [expr {$yp - 1.655}]

    # gates and drains
    hwire metal1 [expr {$yp + 1.14}] [expr {$xn - $dir * 0.145}] [expr {$xp + $dir * 0.145}] 0.23
    hwire metal1 [expr {$yp + 0.3}] [expr {$xn + $dir * 0.22}] [expr {$xp - $dir * 0.22}] 0.3

    # n-well ring up to the vdd rail on metal3
    set xv [expr {$xp + $dir * 0.79}]
    via viali $xv $yp
    via_pad via1 $xv $yp
    via_pad via2 $xv $yp
}

proc draw_trim_array {} {
    set row_pitch 12.0
    set pad 3.6725
    set bus 1.2
    set edge 32.6
    set left -59.8
    set right 54.4
    set vdd_taps {}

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

    # switches: name row side fingers gate, then {slot side} reached by the upper and lower bus,
    # then the dummies on the upper and lower bus (none on vss), their fingers and finger width,
    # and the bit inverter's nfet and pfet, whose output gates the dummies (cal_en for M8's)
    set switches {
        M8 0 left 32 cal_en_b {1 top} {1 bottom} {M25 M24} 8 10 {}
        M7 1 left 20 code0 {1 top} {1 bottom} {M23 M22} 8 5 {M27 M26}
        M6 2 left 20 code1 {1 top} {1 bottom} {M21 M20} 8 5 {M29 M28}
        M5 3 left 20 code2 {1 top} {1 bottom} {M19 M18} 8 5 {M31 M30}
        M4 0 right 20 code3 {17 top} {17 bottom} {M17 M16} 8 5 {M33 M32}
        M1 1 right 20 code6 {16 top} {9 top} {M11} 8 5 {M39 M38}
        M2 2 right 20 code5 {14 bottom} {17 bottom} {M12 M13} 8 5 {M37 M36}
        M3 3 right 20 code4 {7 top} {6 top} {M14 M15} 8 5 {M35 M34}
    }
    foreach {name r side nf gate upper lower dummies dnf dw inverter} $switches {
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

        # dummies outward of the switch, each ring's outer tap shared with the next device's, every
        # stripe on the dummy's own bus
        set dspan [expr {0.24 * $dnf}]
        set dedge [expr {$outer + $dir * 0.355}]
        set bus_end(upper) $outer
        set bus_end(lower) $outer
        set first_stripe {}
        foreach dummy $dummies bus_name {upper lower} dy [list $bus -$bus] {
            if {$dummy eq ""} {
                continue
            }
            set cd [expr {$dedge + $dir * ($dspan + 0.785)}]
            device $dummy sky130_fd_pr__nfet_01v8 $cd $y w $dw l 0.15 nf $dnf guard 1
            set dedge [expr {$cd + $dir * ($dspan + 0.355)}]
            for {set i 0} {$i <= $dnf} {incr i} {
                set xs [expr {$cd - $dspan + 0.48 * $i}]
                via via1 $xs [expr {$y + $dy}]
                rect metal1 [expr {$xs - 0.16}] [expr {$y + $dy - 0.13}] [expr {$xs + 0.16}] [expr {$y + $dy + 0.13}]
            }
            set bus_end($bus_name) [expr {$cd + $dir * $dspan}]
            if {$first_stripe eq ""} {
                set first_stripe [expr {$cd - $dir * $dspan}]
            }
            set dummy_outer [expr {$cd + $dir * $dspan}]
        }
        foreach reach [list $upper $lower] dy [list $bus -$bus] bus_name {upper lower} {
            lassign $reach slot pad_side
            set x [trim_slot_x $size($r) $slot]
            set yb [expr {$y + $dy}]
            set yp [expr {$y + ($pad_side eq "top" ? $pad : -$pad)}]
            hwire metal2 $yb $bus_end($bus_name) $x 0.6
            vwire metal2 $x $yb $yp 0.6
            via_pad via1 $x $yp
        }

        # dummy gate strips joined on the outer side
        set gy [expr {$dw / 2.0 + 0.38}]
        set djoin [expr {$dummy_outer + $dir * 0.42}]
        set strip_end $djoin
        if {$inverter ne ""} {
            # bit inverter over the gap above the row, nfet inward; its output comes down to the top strip
            set xn [expr {$dir * 49.0}]
            set yi [expr {$y + 6.0}]
            lassign $inverter nname pname
            trim_inverter $nname $pname $xn $yi $dir
            set xb [expr {$xn + $dir * 1.6}]
            vwire metal1 $xb [expr {$yi + 0.3}] [expr {$y + $gy}] 0.3
            if {$dir * ($xb - $strip_end) > 0} {
                set strip_end $xb
            }
        }
        hwire metal1 [expr {$y + $gy}] $first_stripe $strip_end 0.44
        hwire metal1 [expr {$y - $gy}] $first_stripe $djoin 0.44
        vwire metal1 $djoin [expr {$y - $gy}] [expr {$y + $gy}] 0.2
        set dgate_x($name) $djoin
        set dgate_y($name) [expr {$y + $gy}]

        # code pin at the block side on metal2, down to the inverter's gate and the switch's top strip
        if {$inverter ne ""} {
            set xe [expr {$side eq "left" ? $left : $right}]
            set xs [expr {$dir * 43.0}]
            set yc [expr {$yi + 1.14}]
            hwire metal2 $yc $xs $xe 0.3
            via_pad via1 [expr {$xn + $dir * 1.0}] $yc
            vwire metal2 $xs [expr {$y + 2.88}] $yc 0.3
            via_pad via1 $xs [expr {$y + 2.88}]
            pin $gate metal2 [expr {min($xe, $xe - $dir * 0.6)}] [expr {$yc - 0.15}] [expr {max($xe, $xe - $dir * 0.6)}] [expr {$yc + 0.15}]
            lappend vdd_taps [list [expr {$xn + $dir * 4.79}] $yi]
            lappend vss_taps($side) [list [expr {$xn - $dir * 0.22}] [expr {$yi - 0.61}]]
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
    vwire metal1 -26.0 [expr {$yp + 1.14}] 42.3 0.3
    pin cal_en metal1 -26.15 41.4 -25.85 42.0
    via viali [expr {$xp + 0.79}] $yp
    pin vdd metal1 [expr {$xp + 0.6}] [expr {$yp - 0.5}] [expr {$xp + 1.2}] 43.3

    # cal_en over the top on metal4 and down the left side to the gates of M8's dummies
    set yt 42.3
    set xd $dgate_x(M8)
    foreach type {via1 via2 via3} {
        via_pad $type -26.0 $yt
        via_pad $type $xd $yt
    }
    rect metal3 -26.25 [expr {$yt - 0.25}] -25.75 [expr {$yt + 0.25}]
    hwire metal4 $yt -26.0 $xd 0.6
    vwire metal3 $xd $dgate_y(M8) $yt 0.4
    via_pad via1 $xd $dgate_y(M8)
    via_pad via2 $xd $dgate_y(M8)

    # vss rails on metal3 beside the bit inverters: the right one meets the vss line from M1, the
    # left one reaches the top row's vss pad over metal4
    foreach side {left right} {
        set ys {}
        foreach tap $vss_taps($side) {
            lassign $tap x y
            lappend ys $y
        }
        vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        set rail($side) [list $x [tcl::mathfunc::max {*}$ys]]
    }
    via_pad via2 [lindex $rail(right) 0] [expr {$row_pitch - $bus}]
    lassign $rail(left) x y
    set xr [trim_slot_x 9 0]
    via_pad via3 $x $y
    hwire metal4 $y $x $xr 0.4
    foreach type {via1 via2 via3} {
        via_pad $type $xr $y
    }
    rect metal3 [expr {$xr - 0.25}] [expr {$y - 0.25}] [expr {$xr + 0.25}] [expr {$y + 0.25}]

    # vdd rails on metal3 down each side to the bit inverters, joined over the top
    set yv 43.3
    foreach tap $vdd_taps {
        lassign $tap x y
        vwire metal3 $x $y $yv 0.4
    }
    lassign [lindex $vdd_taps 0] xv
    hwire metal3 $yv [expr {-abs($xv)}] [expr {abs($xv)}] 0.5
    via_pad via1 [expr {$xp + 0.9}] $yv
    via_pad via2 [expr {$xp + 0.9}] $yv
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
# Track vias closer than a via pitch are joined on both metals, to leave no notch between their pads.
proc startup_net {y points} {
    set xs {}
    foreach {x yt} $points {
        via_pad via1 $x $yt
        vwire metal2 $x $yt $y 0.2
        via_pad via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        if {$x1 - $x0 < 0.7} {
            rect metal2 $x0 [expr {$y - 0.185}] $x1 [expr {$y + 0.185}]
            rect metal3 $x0 [expr {$y - 0.185}] $x1 [expr {$y + 0.185}]
        }
    }
    hwire metal3 $y [lindex $xs 0] [lindex $xs end] 0.3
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

proc draw_startup {} {
    # Offsets such as 10.185 or 5.32 are contact and ring positions of the kit
    # generator for these sizes, measured from the device centre.

    # rows
    set xlong 10.98
    set base_n 12.5
    set yn [expr {$base_n + 1.55}]
    set yn_half [expr {$base_n + 1.3}]
    set ychan [expr {$base_n + 3.1}]
    set ntracks 8
    set yp0 [expr {$ychan + 0.4 + 0.7 * ($ntracks - 1) + 0.7}]
    set yp_logic [expr {$yp0 + 1.595}]
    set ypull [expr {$yp0 + 1.915}]
    set ycopy [expr {$yp0 + 3.77 + 6.095}]
    set xright 36.6

    # hold-off pair at the bottom: vss x3 x2, joined on the left
    set yhold 1.825
    device holdoff sky130_fd_pr__nfet_01v8 $xlong $yhold w 0.5 l 20 nf 1 m 2 poverlap 1 viagt 100
    set x [expr {$xlong - 10.185}]
    startup_jog [list $x [expr {$yhold - 0.525}] $x [expr {$yhold + 0.525}]]
    startup_strap $xlong [expr {$yhold - 0.525}] 10.145 10.715

    # sink stack M2 to M9 in rows 0 to 7, and the overcurrent sink M53 in row 8
    # All nine gates are on vdd, so they share one ring and one poly.
    set ystack [expr {3.59 + 5.5}]
    device stack sky130_fd_pr__nfet_01v8 $xlong $ystack w 0.5 l 20 nf 1 m 9 poverlap 1 viagt 100 viagb 100
    for {set r 0} {$r < 9} {incr r} {
        set yrow($r) [expr {$ystack - 4.2 + 1.05 * $r}]
    }
    foreach {side r} {1 0 -1 1 1 2 -1 3 1 4 -1 5 1 6} {
        set x [expr {$xlong + $side * 10.185}]
        startup_jog [list $x $yrow($r) $x $yrow([expr {$r + 1}])]
    }
    startup_strap $xlong $yrow(0) -10.145 -10.715
    startup_strap $xlong $yrow(8) -10.145 -10.715

    # both rings to one vss plate
    rect metal1 0.3 [expr {$yhold + 1.445}] [expr {2 * $xlong - 0.3}] [expr {$ystack - 5.12}]

    # delay capacitor in a well of its own, gate runb, both sides on vdd
    set xcap 28.28
    set ycap 6.095
    device cap sky130_fd_pr__pfet_01v8 $xcap $ycap w 10 l 10 nf 1 viagb 100 viagt 100
    startup_strap $xcap $ycap -5.145 -5.715
    startup_strap $xcap $ycap 5.145 5.715

    # small N devices, each below its P partner, rings on the vss band
    set ncentres [dict create M15 24.145 M17 26.195 M55 28.245 M39 30.295 M44 32.345 M12 34.82]
    dict with ncentres {}
    device M39 sky130_fd_pr__nfet_01v8 $M39 $yn w 1 l 0.15 nf 1 viagb 100
    rect metal1 [expr {$M39 - 0.145}] [expr {$yn + 0.66}] [expr {$M39 + 0.56}] [expr {$yn + 0.89}]
    rect metal1 [expr {$M39 - 0.145}] [expr {$yn - 0.95}] [expr {$M39 + 0.145}] [expr {$yn - 0.66}]
    foreach name {M15 M17 M55 M44} {
        set x [set $name]
        device $name sky130_fd_pr__nfet_01v8 $x $yn_half w 0.5 l 0.15 nf 1 viagb 100
        rect metal1 [expr {$x - 0.145}] [expr {$yn_half + 0.41}] [expr {$x + 0.56}] [expr {$yn_half + 0.64}]
        rect metal1 [expr {$x - 0.145}] [expr {$yn_half - 0.7}] [expr {$x + 0.145}] [expr {$yn_half - 0.41}]
        startup_strap $x $yn_half 0.22 0.79
    }
    device M12 sky130_fd_pr__nfet_01v8 $M12 $yn w 1 l 1 viagb 100
    startup_strap $M12 $yn 0.645 1.215

    # vss band under the small N row, joined to the stack ring
    rect metal1 21.6 [expr {$base_n + 0.15}] [expr {$M12 + 1.19}] [expr {$base_n + 0.38}]
    rect metal1 21.6 [expr {$base_n + 0.15}] 22.6 [expr {$ystack + 5.35}]

    # x2 from the hold-off pair under the capacitor to M39
    set x2_y [expr {$yhold + 0.525}]
    via_pad via1 [expr {$xlong + 10.185}] $x2_y
    hwire metal2 $x2_y [expr {$xlong + 10.185}] [expr {$M39 + 0.22}] 0.2
    vwire metal2 [expr {$M39 + 0.22}] $x2_y [expr {$yn - 0.25}] 0.2
    via_pad via1 [expr {$M39 + 0.22}] [expr {$yn - 0.25}]

    # pull-ups M10 and M11 above the channel: vdd nglo nglo2, joined on the right
    device pullup sky130_fd_pr__pfet_01v8 $xlong $ypull w 0.5 l 20 nf 1 m 2 poverlap 1 viagb 100
    set x [expr {$xlong + 10.185}]
    startup_jog [list $x [expr {$ypull - 0.57}] $x [expr {$ypull + 0.57}]]
    startup_strap $xlong [expr {$ypull - 0.57}] -10.145 -10.715

    # loop current copy, det on the odd contacts and dsrc on the even ones
    set xcopy 11.575
    device copy sky130_fd_pr__pfet_01v8 $xcopy $ycopy w 10 l 1.5 nf 12 viagb 100 viagt 100
    for {set i 0} {$i <= 12} {incr i} {
        set x [expr {$xcopy + ($i - 6) * 1.79}]
        via_pad via1 $x [expr {$ycopy + ($i % 2 ? -4.7 : 4.7)}]
    }
    hwire metal2 [expr {$ycopy - 4.7}] [expr {$xcopy - 8.95}] [expr {$xcopy + 8.95}] 0.2
    rect metal1 [expr {$xcopy - 10.575}] [expr {$ycopy + 5.205}] [expr {$xcopy + 10.575}] [expr {$ycopy + 5.435}]

    # enable switch, two fingers of 10 um: vdd dsrc vdd
    # The gates have their contacts on opposite ends, so they meet on the right in metal1.
    set xenable 24.405
    device enable sky130_fd_pr__pfet_01v8 $xenable $ycopy w 10 l 0.15 nf 2 viagb 100 viagt 100
    startup_strap $xenable $ycopy -0.48 -1.045
    startup_strap $xenable $ycopy 0.48 1.045
    rect metal1 [expr {$xenable - 0.385}] [expr {$ycopy - 5.435}] [expr {$xenable + 0.97}] [expr {$ycopy - 5.205}]
    rect metal1 [expr {$xenable + 0.095}] [expr {$ycopy + 5.205}] [expr {$xenable + 0.97}] [expr {$ycopy + 5.435}]
    rect metal1 [expr {$xenable + 0.74}] [expr {$ycopy - 5.435}] [expr {$xenable + 0.97}] [expr {$ycopy + 5.435}]
    via_pad via1 $xenable [expr {$ycopy + 4.7}]
    hwire metal2 [expr {$ycopy + 4.7}] [expr {$xcopy - 10.74}] $xenable 0.2

    # overcurrent copy M52: vdd on the left, over on the right
    set x52 28.1
    set y52 [expr {$ycopy + 4.5}]
    device M52 sky130_fd_pr__pfet_01v8 $x52 $y52 w 1 l 1.8 nf 1 viagt 100
    startup_strap $x52 $y52 -1.045 -1.615

    # injectors: ng vdd nc, the source taken up to the top vdd band
    set xinj 31.385
    set yinj [expr {$ycopy + 1.66}]
    device M1819 sky130_fd_pr__pfet_01v8 $xinj $yinj w 0.42 l 4 nf 2 viagt 100
    rect metal1 [expr {$xinj - 4.125}] [expr {$yinj - 0.645}] [expr {$xinj + 4.125}] [expr {$yinj - 0.415}]
    startup_jog [list $xinj $yinj $xinj [expr {$ycopy + 5.83}]]

    # small P devices, drain left and source right, gate pad moved right of the gate
    # The unused gate contact is grown, because on its own it is below the metal1 minimum area.
    set pcentres [dict create M14 24.145 M16 26.195 M54 28.245 M37 30.295 M43 32.345]
    dict with pcentres {}
    foreach name {M14 M16 M54 M37 M43} {
        set x [set $name]
        device $name sky130_fd_pr__pfet_01v8 $x $yp_logic w 1 l 0.15 nf 1 viagt 100
        rect metal1 [expr {$x - 0.145}] [expr {$yp_logic - 0.935}] [expr {$x + 0.56}] [expr {$yp_logic - 0.705}]
        rect metal1 [expr {$x - 0.145}] [expr {$yp_logic + 0.705}] [expr {$x + 0.145}] [expr {$yp_logic + 1.0}]
    }
    foreach name {M14 M54 M37 M43} {
        startup_strap [set $name] $yp_logic 0.22 0.79
    }

    # onp: M16 source to M54 drain across the two rings
    rect metal1 [expr {$M16 + 0.105}] [expr {$yp_logic - 0.115}] [expr {$M54 - 0.105}] [expr {$yp_logic + 0.115}]

    # vdd: pull-up ring, left spine, top band, enable ring and the small P rings
    rect metal1 0.29 [expr {$yp0 + 0.15}] 23.0 [expr {$yp0 + 0.38}]
    rect metal1 0.0 [expr {$yp0 + 0.15}] 0.3 [expr {$ycopy + 5.945}]
    rect metal1 0.0 [expr {$ycopy + 5.715}] [expr {$xinj + 0.2}] [expr {$ycopy + 5.945}]
    rect metal1 [expr {$M14 - 0.765}] [expr {$yp_logic + 1.215}] [expr {$M43 + 0.765}] [expr {$yp_logic + 1.445}]
    rect metal1 23.4 [expr {$yp_logic + 1.215}] 23.7 [expr {$ycopy - 5.83}]

    # vdd to the stack gates and to the capacitor, vss to the pull-up gates
    startup_jog [list 8.0 [expr {$ystack + 4.725}] 8.0 [expr {$yp0 + 0.265}]]
    startup_jog [list 22.7 [expr {$ycap + 5.83}] 22.7 [expr {$yp0 + 0.265}]]
    startup_jog [list 6.0 [expr {$ypull - 1.14}] 6.0 [expr {$ystack + 5.235}]]

    # pg: the copy's gate strip to the M52 gate, and out on the left
    set ypg [expr {$ycopy + 5.32}]
    via_pad via1 12.0 $ypg
    via_pad via1 [expr {$x52 - 0.6}] $ypg
    hwire metal2 $ypg 0.6 [expr {$x52 - 0.6}] 0.2
    via_pad via2 0.6 $ypg

    # nc straight out on the right
    via_pad via1 [expr {$xinj + 4.29}] $yinj
    via_pad via2 [expr {$xinj + 4.29}] $yinj
    hwire metal3 $yinj [expr {$xinj + 4.29}] [expr {$xright - 0.15}] 0.3

    # one well over all P rows
    rect nwell 0 $yp0 [expr {$xinj + 5.125}] [expr {$ycopy + 6.095}]

    # channel tracks, bottom to top in list order
    # det must sit below nglo2, because the stack's det rise and the pull-ups' nglo2 drop share x = 0.795.
    set gate_n [expr {$yn + 0.82}]
    set gate_half [expr {$yn_half + 0.57}]
    set drain_n [expr {$yn + 0.25}]
    set gate_p [expr {$yp_logic - 0.865}]
    set drain_p [expr {$yp_logic - 0.25}]
    set nets [list \
        det   [list [expr {$xlong - 10.185}] $yrow(7) [expr {$xcopy - 8.95}] [expr {$ycopy - 4.7}] \
                    [expr {$M14 + 0.4}] $gate_p [expr {$M15 + 0.4}] $gate_half] \
        detb  [list [expr {$M14 - 0.22}] $drain_p [expr {$M15 - 0.22}] $yn_half \
                    [expr {$M16 + 0.4}] $gate_p [expr {$M17 + 0.4}] $gate_half] \
        on    [list [expr {$M16 - 0.22}] $drain_p [expr {$M17 - 0.22}] $yn_half [expr {$M55 - 0.22}] $yn_half \
                    [expr {$M37 + 0.4}] $gate_p [expr {$M39 + 0.4}] $gate_n [expr {$xinj + 2.065}] [expr {$yinj - 0.53}]] \
        over  [list [expr {$xlong + 10.185}] $yrow(8) [expr {$x52 + 1.045}] $y52 \
                    [expr {$M54 + 0.4}] $gate_p [expr {$M55 + 0.4}] $gate_half] \
        runb  [list [expr {$M37 - 0.22}] $drain_p [expr {$M39 - 0.22}] $drain_n [expr {$M39 - 0.22}] [expr {$ycap + 5.32}] \
                    [expr {$M43 + 0.4}] $gate_p [expr {$M44 + 0.4}] $gate_half] \
        run   [list [expr {$M43 - 0.22}] $drain_p [expr {$M44 - 0.22}] $yn_half] \
        ng    [list 1.4 [expr {$yhold + 1.05}] [expr {$xinj - 4.29}] $yinj [expr {$M12 + 0.1}] $gate_n] \
        nglo2 [list [expr {$xlong - 10.185}] [expr {$ypull + 0.57}] [expr {$xenable + 0.6}] [expr {$ycopy - 5.32}] \
                    [expr {$M12 - 0.645}] $drain_n]]
    set y [expr {$ychan + 0.4}]
    foreach {net points} $nets {
        set track($net) $y
        startup_net $y $points
        set y [expr {$y + 0.7}]
    }

    # pins
    pin vdd metal1 0.0 [expr {$yp0 + 0.15}] 0.3 [expr {$yp0 + 1.0}]
    pin vss metal1 0.3 [expr {$ystack + 5.12}] 1.0 [expr {$ystack + 5.35}]
    foreach net {ng run} {
        hwire metal3 $track($net) 30.0 [expr {$xright - 0.15}] 0.3
        pin $net metal3 [expr {$xright - 0.6}] [expr {$track($net) - 0.15}] $xright [expr {$track($net) + 0.15}]
    }
    pin nc metal3 [expr {$xright - 0.6}] [expr {$yinj - 0.15}] $xright [expr {$yinj + 0.15}]
    hwire metal3 $ypg 0.15 0.6 0.3
    pin pg metal3 0.0 [expr {$ypg - 0.15}] 0.6 [expr {$ypg + 0.15}]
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
