# Bias core, pfet mirror row on top with the cascodes and the nfet pair below it

# via with both metals grown to the two-edge enclosure of the cut
proc bias_core_via {type x y} {
    via $type $x $y
    lassign [dict get {viali {metal1 0.145} via1 {{metal1 metal2} 0.16} via2 {{metal2 metal3} 0.185}} $type] layers h
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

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
                bias_core_via via1 [expr {($c - 21) * $pitch}] $y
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
        bias_core_via via1 [expr {($c - 21) * $pitch}] [dict get $drain_y $net]
        set gate_y [expr {$net eq "a1" ? $pg1_y : $pg_y}]
        foreach f [list [expr {$c - 1}] $c] {
            bias_core_via via1 [expr {($f - 20.5) * $pitch}] $gate_y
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
            bias_core_via via1 $xc [expr {$c % 2 ? $drain_line_y : $source_y}]
        }

        # source from the row's drain line
        set yr [dict get $drain_y $source]
        bias_core_via via2 $riser $yr
        vwire metal3 $riser $yr $source_y 0.4
        bias_core_via via2 $riser $source_y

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
    bias_core_via via2 -6.58 [dict get $lane pg]
    vwire metal3 -6.58 [dict get $lane pg] $pg_y 0.4
    bias_core_via via2 -6.58 $pg_y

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
        bias_core_via via1 $x $pair_y
        vwire metal2 $x $pair_y $yb 0.4
        bias_core_via via2 $x $yb
        bias_core_via via1 [bias_core_source_x $k] $pair_y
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
        bias_core_via viali $x $yr
        vwire metal1 $x $yr $vss_y 0.26
        bias_core_via via1 $x $vss_y
    }

    # dummies: gate, source and drain to the ring
    foreach k {0 11} {
        set x [bias_core_unit_x $k]
        rect metal1 [expr {$x - 2.26}] [expr {$pair_y - 1.14}] [expr {$x + 2.26}] [expr {$pair_y - 0.91}]
        rect metal1 [expr {$x - 2.26}] [expr {$pair_y - 1.14}] [expr {$x - 2.03}] [expr {$pair_y - 0.7}]
        rect metal1 [expr {$x + 2.03}] [expr {$pair_y - 1.14}] [expr {$x + 2.26}] [expr {$pair_y - 0.7}]
        vwire metal1 $x [expr {$pair_y - 1.535}] [expr {$pair_y - 1.0}] 0.26
        bias_core_via viali $x [expr {$pair_y - 1.535}]
    }

    # ng on the top gate contacts, up to its lane
    set x [bias_core_unit_x 4]
    hwire metal1 [expr {$pair_y + 1.025}] [expr {[bias_core_unit_x 1] - 1.98}] [expr {[bias_core_unit_x 10] + 1.98}] 0.23
    bias_core_via via1 $x [expr {$pair_y + 1.025}]
    vwire metal2 $x [expr {$pair_y + 1.025}] [expr {$pair_y + 1.6}] 0.4
    bias_core_via via2 $x [expr {$pair_y + 1.6}]
    vwire metal3 $x [expr {$pair_y + 1.6}] [dict get $lane ng] 0.4
    bias_core_via via2 $x [dict get $lane ng]

    # nfet cascodes above the pair, M7 left and M3 right
    set cascode_y [expr {$pair_y + 5.535}]
    foreach {name x drain} {cascode_n2 -8.15 pg cascode_n1 -1.85 ng} {
        device $name sky130_fd_pr__nfet_01v8 $x $cascode_y w 5 l 1 nf 4 guard 1
        rect locali [expr {$x - 2.2}] [expr {$pair_y + 1.535}] [expr {$x - 1.8}] [expr {$cascode_y - 3.33}]
        for {set c 0} {$c <= 4} {incr c} {
            set xc [expr {$x + ($c - 2) * 1.29}]
            bias_core_via via1 $xc [expr {$c % 2 ? $cascode_y + 1.5 : $cascode_y - 1.5}]
        }
        hwire metal2 [expr {$cascode_y + 1.5}] [expr {$x - 1.29}] [expr {$x + 1.29}] 0.4
        vwire metal2 $x [expr {$cascode_y + 1.5}] [dict get $lane $drain] 0.4
    }

    # M7 source over to n2d, clear of the n1d bus
    hwire metal2 [expr {$cascode_y - 1.5}] -17.5 -5.57 0.4
    bias_core_via via2 -17.5 [expr {$cascode_y - 1.5}]
    vwire metal3 -17.5 [expr {$cascode_y - 1.5}] $n2d_y 0.4
    bias_core_via via2 -17.5 $n2d_y

    # M3 source down to n1d
    hwire metal2 [expr {$cascode_y - 1.5}] -4.43 0.73 0.4
    bias_core_via via2 -2.5 [expr {$cascode_y - 1.5}]
    vwire metal3 -2.5 [expr {$cascode_y - 1.5}] $n1d_y 0.4
    bias_core_via via2 -2.5 $n1d_y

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
    bias_core_via viali [expr {$pull_x + 0.8}] [expr {$m12_y + 1.535}]
    rect metal1 [expr {$pull_x - 0.16}] [expr {$m12_y + 1.39}] [expr {$pull_x + 0.945}] [expr {$vss_y + 0.16}]
    bias_core_via via1 $pull_x $vss_y

    # M11 drain up to the ncd lane
    set x [expr {$pull_x + 2.145}]
    bias_core_via via1 $x $m11_y
    vwire metal2 $x $m11_y [expr {$m11_y - 0.5}] 0.4
    bias_core_via via2 $x [expr {$m11_y - 0.5}]
    vwire metal3 $x [expr {$m11_y - 0.5}] [dict get $lane ncd] 0.4
    bias_core_via via2 $x [dict get $lane ncd]

    # M12 drain down to the pc line
    bias_core_via via1 $x $m12_y
    vwire metal2 $x $m12_y $pc_y 0.3
    bias_core_via via1 $x $pc_y

    # M12 gate from the ng lane
    set x [expr {$pull_x - 1.0}]
    bias_core_via via1 $x [expr {$m12_y + 1.025}]
    vwire metal2 $x [expr {$m12_y + 1.025}] [expr {$m12_y + 0.6}] 0.4
    bias_core_via via2 $x [expr {$m12_y + 0.6}]
    vwire metal3 $x [expr {$m12_y + 0.6}] [dict get $lane ng] 0.4
    bias_core_via via2 $x [dict get $lane ng]
}
