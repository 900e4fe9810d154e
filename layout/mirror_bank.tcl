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
