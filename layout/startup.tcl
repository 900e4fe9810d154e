# Startup, P devices over N devices with the signal tracks in the channel between them

# via with both metals grown to the two-edge enclosure of the cut
proc startup_via {type x y} {
    via $type $x $y
    lassign [dict get {via1 {metal1 metal2 0.16} via2 {metal2 metal3 0.185}} $type] lower upper h
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# terminals on metal1, each dropped on metal2 to one metal3 track
proc startup_net {y points} {
    set xs {}
    foreach {x yt} $points {
        startup_via via1 $x $yt
        vwire metal2 $x $yt $y 0.2
        startup_via via2 $x $y
        lappend xs $x
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
}

# metal2 path through the given corners, with a via1 at both ends
proc startup_jog {points} {
    startup_via via1 [lindex $points 0] [lindex $points 1]
    startup_via via1 [lindex $points end-1] [lindex $points end]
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
        startup_via via1 $x [expr {$yp2 + ($i % 2 ? -4.7 : 4.7)}]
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
        startup_via via1 $x [expr {$yenable - 2.3}]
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
    startup_via via1 [expr {$xdelay - 6.145}] $ydelay

    # one well over all P rows
    rect nwell 0 [expr {$yp1 - 2.925}] 45.34 [expr {$yp3b + 8.095}]

    # chk and chks down the right edge
    foreach dx {-4.935 1.645} {
        startup_via via1 [expr {$xref + $dx}] [expr {$yref + 2.7}]
    }
    hwire metal2 [expr {$yref + 2.7}] [expr {$xref - 4.935}] [expr {$xref + 1.645}] 0.2
    startup_via via2 [expr {$xref + 1.645}] [expr {$yref + 2.7}]
    startup_via via2 45.8 [expr {$yref + 2.7}]
    hwire metal3 [expr {$yref + 2.7}] [expr {$xref + 1.645}] 45.8 0.3
    startup_jog [list [expr {$xref + 8.225}] [expr {$yref + 2.0}] 45.2 [expr {$yref + 2.0}]]

    # pg, nglo2 and hdly above the channel
    startup_net [expr {$ydelay + 0.53}] [list [expr {$xdelay + 0.5}] [expr {$ydelay + 0.53}] 28.0 [expr {$yref - 3.32}]]
    startup_net [expr {$yenable + 2.82}] [list [expr {$xenable + 0.6}] [expr {$yenable + 2.82}] [expr {$xpullup - 10.185}] [expr {$ypullup + 0.57}]]

    # The hdly drop passes over the runb gate strip, so it meets the right gate on metal3.
    set y [expr {$yp2 - 5.32}]
    startup_via via1 12.5 $y
    startup_via via2 12.5 $y
    startup_via via2 [expr {$xdelay - 6.145}] $y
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
