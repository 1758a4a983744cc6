# lna_bias: constant-overdrive replica bias with its trim DAC, OTA and loop PMOS

namespace eval lna_bias {}

# via stack centred on (x, y)
proc lna_bias::via {from to x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    draw::via $from $to [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# substrate tie ring of psubdiffcont, outer box given
proc lna_bias::ring {x1 y1 x2 y2 width} {
    draw::rect psubdiffcont $x1 $y1 $x2 [expr {$y1 + $width}]
    draw::rect psubdiffcont $x1 [expr {$y2 - $width}] $x2 $y2
    draw::rect psubdiffcont $x1 $y1 [expr {$x1 + $width}] $y2
    draw::rect psubdiffcont [expr {$x2 - $width}] $y1 $x2 $y2
}

# Metal1 from a gate pad below the fingers to a stripe beside it (diode or dummy)
proc lna_bias::gate_to_stripe {stripe pad_left pad_right pad_bottom pad_top stripe_bottom half} {
    set left [expr {min($stripe - $half, $pad_left)}]
    set right [expr {max($stripe + $half, $pad_right)}]
    draw::rect metal1 $left $pad_bottom $right $pad_top
    draw::rect metal1 [expr {$stripe - $half}] $pad_top [expr {$stripe + $half}] $stripe_bottom
}

# drain nets of the loop PMOS stripes, spread evenly by running deficit
proc lna_bias::spread {counts} {
    set total 0
    foreach {net count} $counts { incr total $count }
    set done [dict create]
    foreach {net count} $counts { dict set done $net 0 }
    set order {}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        set worst -1e9
        foreach {net count} $counts {
            set deficit [expr {double($count) * $i / $total - [dict get $done $net]}]
            if {$deficit > $worst + 1e-9} {
                set worst $deficit
                set best $net
            }
        }
        dict incr done $best
        lappend order $best
    }
    return $order
}

# one row of the 0.6 um by 8 um unit: stripe nets left to right, every finger's
# gate on iref unless both its stripes are one net (a dummy, gate on that net);
# bars above the row on Metal3, returns net -> bar y
proc lna_bias::unit_row {name x_left yc stripes bar_nets} {
    set nf [expr {[llength $stripes] - 1}]
    set fl 8.0
    set xc [expr {$x_left + $nf / 2.0 * ($fl + 0.38)}]
    draw::device sg13_lv_nmos $name $xc $yc w 0.6 l $fl nf $nf guard 1 viagate 0
    set bars [dict create]
    set k 0
    foreach net $bar_nets {
        dict set bars $net [expr {$yc + 1.55 + 0.6 * $k}]
        incr k
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [draw::stripe $xc $fl $nf $i]
        set y [dict get $bars [lindex $stripes $i]]
        draw::rect metal2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] [expr {$y + 0.15}]
        lna_bias::via 2 3 $x $y 0.3 0.3
    }
    for {set i 0} {$i < $nf} {incr i} {
        set a [lindex $stripes $i]
        set b [lindex $stripes [expr {$i + 1}]]
        set gate [expr {$a eq $b ? $a : "iref"}]
        set x [draw::gate $xc $fl $nf $i]
        set y [dict get $bars $gate]
        draw::via 1 2 [expr {$x - 0.3}] [expr {$yc + 0.41}] [expr {$x + 0.3}] [expr {$yc + 0.63}]
        draw::rect metal2 [expr {$x - 0.1}] [expr {$yc + 0.41}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        lna_bias::via 2 3 $x $y 0.3 0.3
    }

    # ring to the vss bar at its left side
    set ring [expr {$x_left - 0.59}]
    set y [dict get $bars vss]
    draw::rect metal1 [expr {$ring - 1.0}] [expr {$yc - 0.3}] [expr {$ring + 0.16}] [expr {$y + 0.2}]
    draw::via 1 3 [expr {$ring - 0.9}] [expr {$y - 0.15}] [expr {$ring - 0.2}] [expr {$y + 0.15}]
    return $bars
}

proc draw_lna_bias {} {
    set width 170.0
    set rail 3.0

    # unit array: vss-sourced rows (M_REF, M_K, M_T) around the DAC rows
    set x_array 3.0
    set trunks [dict create iref 105.6 nsum 106.4 s0 107.2 s1 108.0 s2 108.8 s3 109.6 \
        tail 110.4 ota 111.2 vss 113.2]
    set rows {
        {iref iref vss iref vss ota vss iref vss ota vss vss}
        {vss vss iref vss ota vss iref vss ota vss iref vss vss}
        {vss vss iref vss ota vss tail vss ota vss iref vss vss}
        {vss vss iref vss ota vss iref vss ota vss vss}
        {nsum nsum s0 nsum s3 nsum s0 nsum s2 nsum s0 nsum nsum}
        {nsum nsum s3 nsum s0 nsum s0 nsum s0 nsum s3 nsum nsum}
        {s1 s1 nsum s0 nsum s2 nsum s1 nsum s0 nsum nsum}
        {nsum nsum s0 nsum s3 nsum s2 nsum s0 nsum nsum}
        {nsum nsum s3 nsum s0 nsum s0 nsum s3 nsum nsum}
        {vss vss ota vss iref vss ota vss iref vss vss}
        {vss vss ota vss iref vss tail vss iref vss ota vss vss}
        {vss vss ota vss iref vss ota vss iref vss ota vss vss}
        {vss vss ota vss iref vss ota vss iref vss ota ota}
    }
    set y_row 4.6
    set levels [dict create]
    set k 0
    foreach stripes $rows {
        set nets {vss iref}
        foreach net $stripes {
            if {$net ni $nets} { lappend nets $net }
        }
        set bars [lna_bias::unit_row M_U$k $x_array $y_row $stripes $nets]
        dict for {net y} $bars {
            set left [expr {$x_array - 1.6}]
            set right [dict get $trunks $net]
            if {$net eq "vss"} {
                set right 103.85
                set left 0.3
                lna_bias::via 2 3 0.7 $y 0.8 0.3
            } else {
                lna_bias::via 2 3 $right $y 0.3 0.3
            }
            draw::rect metal3 $left [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
            dict lappend levels $net $y
        }
        set y_row [expr {$y + 1.54 + 0.97}]
        incr k
    }
    set array_top [expr {$y + 0.15}]
    set y_ota [lindex [dict get $levels ota] end]
    draw::rect metal3 0 [expr {$y_ota - 0.15}] 1.6 [expr {$y_ota + 0.15}]
    set y_vss_low [lindex [dict get $levels vss] 0]
    dict unset levels vss

    # vertical plan: loop PMOS above the unit array, replica row under the top rail
    set y_loop [expr {$array_top + 6.6}]
    set y_replica [expr {$y_loop + 12.9}]
    set height [expr {$y_replica + 4.5}]
    set channel [dict create va [expr {$y_loop + 5.6}] nb [expr {$y_loop + 6.6}] \
        vg2 [expr {$y_loop + 7.6}] vbn [expr {$y_loop + 8.6}]]

    # rails
    draw::rect metal3 0 [expr {$height - $rail}] $width $height
    draw::rect metal3 0 0 $width $rail

    # replica row: D B B B B A A B B B B D, single 5 um fingers, drain on the left
    set yr $y_replica
    set units {vss nb nb nb nb va va nb nb nb nb vss}
    set x0 16.0
    set pitch 1.2
    set x_va 13.8
    set x_nb 31.4
    for {set i 0} {$i < 12} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        draw::device sg13_lv_nmos M_R$i $x $yr w 5 l 0.13 nf 1 guard 0
        set drain [expr {$x - 0.255}]
        set source [expr {$x + 0.255}]
        lna_bias::gate_to_stripe $drain [expr {$x - 0.215}] [expr {$x + 0.215}] \
            [expr {$yr - 2.825}] [expr {$yr - 2.615}] [expr {$yr - 2.43}] 0.13
        draw::via 2 3 [expr {$source - 0.1}] [expr {$yr + 0.5}] [expr {$source + 0.1}] [expr {$yr + 2.2}]
        switch [lindex $units $i] {
            vss { draw::via 2 3 [expr {$drain - 0.1}] [expr {$yr + 0.5}] [expr {$drain + 0.1}] [expr {$yr + 2.2}] }
            va { draw::via 2 3 [expr {$drain - 0.1}] [expr {$yr - 1.05}] [expr {$drain + 0.1}] [expr {$yr - 0.35}] }
            nb { draw::via 2 3 [expr {$drain - 0.1}] [expr {$yr - 2.2}] [expr {$drain + 0.1}] [expr {$yr - 1.35}] }
        }
    }
    set x_last [expr {$x0 + 11 * $pitch}]
    lna_bias::ring [expr {$x0 - 1.005}] [expr {$yr - 3.49}] [expr {$x_last + 1.005}] [expr {$yr + 3.49}] 0.3
    draw::rect metal1 [expr {$x0 - 0.7}] [expr {$yr + 3.49}] [expr {$x_last + 0.7}] [expr {$yr + 4.0}]
    draw::via 1 3 [expr {$x0 - 0.5}] [expr {$yr + 3.6}] [expr {$x_last + 0.5}] [expr {$yr + 3.9}]
    draw::rect metal3 $x_va [expr {$yr - 1.05}] [expr {$x0 + 6 * $pitch}] [expr {$yr - 0.35}]
    draw::rect metal3 [expr {$x0 + $pitch - 0.4}] [expr {$yr - 2.2}] $x_nb [expr {$yr - 1.35}]

    # M_C and M_N, diode connected
    set x_c 34.5
    set x_n 39.5
    set x_vg2 36.5
    set x_vbn 41.85
    draw::device sg13_lv_nmos M_C $x_c $yr w 5 l 0.13 nf 1 guard 1
    lna_bias::gate_to_stripe [expr {$x_c - 0.255}] [expr {$x_c - 0.215}] [expr {$x_c + 0.215}] \
        [expr {$yr - 2.825}] [expr {$yr - 2.615}] [expr {$yr - 2.43}] 0.13
    draw::via 2 3 [expr {$x_c + 0.155}] [expr {$yr + 0.5}] [expr {$x_c + 0.355}] [expr {$yr + 2.2}]
    draw::via 2 3 [expr {$x_c - 0.355}] [expr {$yr - 2.0}] [expr {$x_c - 0.155}] [expr {$yr - 0.5}]
    draw::rect metal3 [expr {$x_c - 0.5}] [expr {$yr - 2.2}] [expr {$x_vg2 + 0.15}] [expr {$yr - 0.35}]
    draw::device sg13_lv_nmos M_N $x_n $yr w 5 l 0.26 nf 2 guard 1
    lna_bias::gate_to_stripe [expr {$x_n - 0.64}] [expr {$x_n - 0.535}] [expr {$x_n - 0.105}] \
        [expr {$yr - 2.825}] [expr {$yr - 2.615}] [expr {$yr - 2.43}] 0.13
    lna_bias::gate_to_stripe [expr {$x_n + 0.64}] [expr {$x_n + 0.105}] [expr {$x_n + 0.535}] \
        [expr {$yr - 2.825}] [expr {$yr - 2.615}] [expr {$yr - 2.43}] 0.13
    draw::via 2 3 [expr {$x_n - 0.1}] [expr {$yr + 0.5}] [expr {$x_n + 0.1}] [expr {$yr + 2.2}]
    foreach x [list [expr {$x_n - 0.64}] [expr {$x_n + 0.64}]] {
        draw::via 2 3 [expr {$x - 0.1}] [expr {$yr - 2.0}] [expr {$x + 0.1}] [expr {$yr - 0.5}]
    }
    draw::rect metal3 [expr {$x_n - 0.9}] [expr {$yr - 2.2}] [expr {$x_vbn + 0.15}] [expr {$yr - 0.35}]

    # rings of M_C and M_N to vss
    foreach {x half} [list $x_c 0.845 $x_n 1.23] {
        draw::rect metal1 [expr {$x - $half - 0.9}] [expr {$yr + 2.0}] [expr {$x - $half + 0.16}] [expr {$yr + 3.0}]
        draw::via 1 3 [expr {$x - $half - 0.8}] [expr {$yr + 2.1}] [expr {$x - $half - 0.1}] [expr {$yr + 2.9}]
    }

    # the gate pads on Metal2 are below the minimum area: lengthen them outward
    set pads {}
    for {set i 0} {$i < 12} {incr i} { lappend pads [expr {$x0 + $i * $pitch}] }
    lappend pads $x_c [expr {$x_n - 0.32}] [expr {$x_n + 0.32}]
    foreach x $pads {
        draw::rect metal2 [expr {$x - 0.1}] [expr {$yr + 2.575}] [expr {$x + 0.1}] [expr {$yr + 3.3}]
        draw::rect metal2 [expr {$x - 0.1}] [expr {$yr - 3.3}] [expr {$x + 0.1}] [expr {$yr - 2.575}]
    }

    # sources of the replica band to the top rail
    draw::rect metal3 [expr {$x0 - 1.0}] [expr {$yr + 0.3}] [expr {$x_n + 1.3}] [expr {$height - $rail}]

    # loop PMOS: 108 fingers of 8 um, two dummies at each end
    set yp $y_loop
    set x_p 63.0
    set nf 108
    set fl 0.5
    draw::device sg13_lv_pmos M_P $x_p $yp w 8 l $fl nf $nf guard 1 viagate 0
    set order [lna_bias::spread {va 18 nb 18 vg2 9 vbn 7}]
    set first [dict create]
    set last [dict create]
    for {set k 0} {$k < 52} {incr k} {
        set net [lindex $order $k]
        set x [draw::stripe $x_p $fl $nf [expr {2 * $k + 3}]]
        set y [dict get $channel $net]
        draw::rect metal2 [expr {$x - 0.1}] [expr {$yp + 3.9}] [expr {$x + 0.1}] [expr {$y + 0.3}]
        draw::via 2 3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        if {![dict exists $first $net]} { dict set first $net $x }
        dict set last $net $x
    }
    set sources {0 1 2 106 107 108}
    for {set i 4} {$i <= 104} {incr i 2} { lappend sources $i }
    foreach i $sources {
        set x [draw::stripe $x_p $fl $nf $i]
        draw::via 2 3 [expr {$x - 0.1}] [expr {$yp - 3.5}] [expr {$x + 0.1}] [expr {$yp - 0.7}]
    }

    # dummy gates to their vdd stripe, pg bar over the other gates
    foreach {g s} {0 1 106 107} {
        set xs [draw::stripe $x_p $fl $nf $s]
        lna_bias::gate_to_stripe $xs [expr {[draw::gate $x_p $fl $nf $g] - 0.215}] \
            [expr {[draw::gate $x_p $fl $nf [expr {$g + 1}]] + 0.215}] \
            [expr {$yp - 4.3}] [expr {$yp - 4.14}] [expr {$yp - 3.93}] 0.15
    }
    set g2 [draw::gate $x_p $fl $nf 2]
    draw::rect metal1 [expr {$g2 - 0.23}] [expr {$yp - 4.32}] \
        [expr {[draw::gate $x_p $fl $nf 105] + 0.23}] [expr {$yp - 4.12}]
    draw::rect metal1 [expr {$g2 - 0.2}] [expr {$yp - 4.33}] [expr {$g2 + 0.2}] [expr {$yp - 4.1}]
    draw::via 1 2 [expr {$g2 - 0.15}] [expr {$yp - 4.33}] [expr {$g2 + 0.15}] [expr {$yp - 4.1}]
    draw::rect metal1 [expr {$g2 - 0.23}] [expr {$yp + 4.14}] \
        [expr {[draw::gate $x_p $fl $nf 105] + 0.23}] [expr {$yp + 4.3}]
    foreach g {0 106} {
        draw::rect metal1 [expr {[draw::gate $x_p $fl $nf $g] - 0.23}] [expr {$yp + 4.14}] \
            [expr {[draw::gate $x_p $fl $nf [expr {$g + 1}]] + 0.23}] [expr {$yp + 4.3}]
    }
    draw::rect metal2 [expr {$g2 - 0.15}] [expr {$yp - 6.1}] [expr {$g2 + 0.15}] [expr {$yp - 4.12}]
    lna_bias::via 2 3 $g2 [expr {$yp - 5.8}] 0.3 0.6
    draw::rect metal3 0 [expr {$yp - 6.1}] [expr {$g2 + 0.15}] [expr {$yp - 5.5}]

    # vdd bar over the sources, n-well ring tied on the right, trunk down the right edge
    set ring_right [expr {[draw::stripe $x_p $fl $nf $nf] + 0.59}]
    draw::rect metal3 [expr {$x_p - 48.0}] [expr {$yp - 3.6}] $width [expr {$yp - 0.6}]
    draw::rect metal1 [expr {$ring_right - 0.16}] [expr {$yp - 3.5}] [expr {$ring_right + 1.1}] [expr {$yp - 0.7}]
    draw::via 1 3 [expr {$ring_right + 0.2}] [expr {$yp - 3.4}] [expr {$ring_right + 1.0}] [expr {$yp - 0.8}]
    draw::rect metal2 [expr {$width - 2.5}] 0 $width [expr {$yp - 0.6}]
    draw::via 2 3 [expr {$width - 2.5}] [expr {$yp - 3.6}] $width [expr {$yp - 0.6}]
    draw::via 2 3 [expr {$width - 2.5}] 0 $width $rail

    # channel bars above the loop PMOS and the drops from the replica band; the va and nb
    # drops carry the full replica current, so they are 0.6 um wide
    set drops [dict create va $x_va nb $x_nb vg2 $x_vg2 vbn $x_vbn]
    foreach net {va nb vg2 vbn} {
        set y [dict get $channel $net]
        set left [expr {[dict get $first $net] - 0.15}]
        set right [expr {[dict get $last $net] + 0.15}]
        set drop [dict get $drops $net]
        set left [expr {min($left, $drop - 0.15)}]
        set right [expr {max($right, $drop + 0.15)}]
        if {$net eq "vbn"} { set right $width }
        draw::rect metal3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    }
    dict for {net x} $drops {
        set y [dict get $channel $net]
        set top [expr {$yr - 0.35}]
        if {$net in {va vg2}} { set top $height }
        set half [expr {$net in {va nb} ? 0.3 : 0.15}]
        draw::rect metal2 [expr {$x - $half}] [expr {$y - 0.3}] [expr {$x + $half}] $top
        lna_bias::via 2 3 $x $y [expr {2 * $half}] 0.6
    }
    lna_bias::via 2 3 $x_va [expr {$yr - 0.7}] 0.6 0.7
    lna_bias::via 2 3 $x_nb [expr {$yr - 1.775}] 0.6 0.85
    lna_bias::via 2 3 $x_vg2 [expr {$yr - 1.275}] 0.3 1.85
    lna_bias::via 2 3 $x_vbn [expr {$yr - 1.275}] 0.3 1.85

    # vss trunks: left of the array and right of the net trunks, both to the top rail
    draw::rect metal2 0.3 [expr {$y_vss_low - 0.15}] 1.1 $height
    draw::via 2 3 0.3 [expr {$height - $rail}] 1.1 $height
    set x_vss [dict get $trunks vss]
    draw::rect metal2 [expr {$x_vss - 0.15}] 4.2 [expr {$x_vss + 0.15}] $height
    draw::via 2 3 [expr {$x_vss - 0.15}] [expr {$height - $rail}] [expr {$x_vss + 0.15}] $height
    set x_iref [dict get $trunks iref]
    draw::rect metal2 [expr {$x_iref - 0.15}] 0 [expr {$x_iref + 0.15}] 8.0

    # trim switches above the vdd rail, drains up to their own bars, sources down to vss
    set ys 6.5
    draw::rect metal3 [expr {$x_vss - 0.15}] 4.2 133.6 4.8
    lna_bias::via 2 3 $x_vss 4.5 0.3 0.6
    set j 0
    foreach {name nf x drain gate} {M_S3 4 117.0 s3 t2 M_S2 2 121.0 s2 t1 M_S1 1 124.5 s1 t0 M_S0 8 130.0 s0 vdd} {
        draw::device sg13_lv_nmos $name $x $ys w 1 l 0.13 nf $nf guard 1
        set y_bar [expr {$ys + 1.8 + 0.6 * $j}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [draw::stripe $x 0.13 $nf $i]
            draw::via 2 3 [expr {$xs - 0.1}] [expr {$ys - 0.3}] [expr {$xs + 0.1}] [expr {$ys + 0.3}]
            if {$i % 2 == 0} {
                draw::rect metal3 [expr {$xs - 0.1}] [expr {$ys - 0.3}] [expr {$xs + 0.1}] [expr {$y_bar + 0.15}]
                set x_drain $xs
            } else {
                draw::rect metal3 [expr {$xs - 0.1}] 4.2 [expr {$xs + 0.1}] [expr {$ys + 0.3}]
            }
        }
        set x_trunk [dict get $trunks $drain]
        draw::rect metal3 [expr {$x_trunk - 0.15}] [expr {$y_bar - 0.15}] [expr {$x_drain + 0.1}] [expr {$y_bar + 0.15}]
        lna_bias::via 2 3 $x_trunk $y_bar 0.3 0.3
        dict lappend levels $drain $y_bar

        # gate bars, Metal1 over the pad notches, bottom bar down to the port
        set g0 [draw::gate $x 0.13 $nf 0]
        set gl [draw::gate $x 0.13 $nf [expr {$nf - 1}]]
        if {$nf == 1} {
            draw::rect metal2 [expr {$g0 - 0.1}] [expr {$ys + 0.575}] [expr {$g0 + 0.1}] [expr {$ys + 1.35}]
        } else {
            draw::rect metal2 [expr {$g0 - 0.1}] [expr {$ys + 0.575}] [expr {$gl + 0.1}] [expr {$ys + 0.865}]
            draw::rect metal2 [expr {$g0 - 0.1}] [expr {$ys - 0.865}] [expr {$gl + 0.1}] [expr {$ys - 0.575}]
            draw::rect metal1 [expr {$g0 - 0.08}] [expr {$ys + 0.615}] [expr {$gl + 0.08}] [expr {$ys + 0.825}]
            draw::rect metal1 [expr {$g0 - 0.08}] [expr {$ys - 0.825}] [expr {$gl + 0.08}] [expr {$ys - 0.615}]
        }
        if {$gate eq "vdd"} {
            draw::rect metal2 [expr {$g0 - 0.15}] 0.3 [expr {$g0 + 0.15}] [expr {$ys - 0.575}]
            draw::via 2 3 [expr {$g0 - 0.15}] 0.5 [expr {$g0 + 0.15}] 2.5
        } else {
            draw::rect metal2 [expr {$g0 - 0.1}] 0 [expr {$g0 + 0.1}] [expr {$ys - 0.575}]
            draw::pin $gate metal2 [expr {$g0 - 0.1}] 0 [expr {$g0 + 0.1}] 0.5
        }

        # ring to the vss bar beside its lower right corner
        set xr [expr {[draw::stripe $x 0.13 $nf $nf] + 0.59}]
        draw::rect metal1 [expr {$xr - 0.16}] 4.2 [expr {$xr + 0.8}] [expr {$ys - 1.01}]
        draw::via 1 3 [expr {$xr + 0.05}] 4.25 [expr {$xr + 0.75}] 4.75
        incr j
    }

    # OTA pair, side by side in the same orientation, drains on the left
    set yo 16.0
    set x_ia 118.0
    set x_ir 121.5
    set x_va_low 114.4
    set x_r 124.0
    set x_d1 124.9
    set x_o1 130.4
    set x_s 118.5
    draw::device sg13_lv_nmos M_IA $x_ia $yo w 4 l 1 nf 1 guard 1
    draw::device sg13_lv_nmos M_IR $x_ir $yo w 4 l 1 nf 1 guard 1
    draw::rect metal3 [expr {[dict get $trunks tail] - 0.15}] [expr {$yo - 1.8}] [expr {$x_ir + 0.9}] [expr {$yo - 0.3}]
    lna_bias::via 2 3 [dict get $trunks tail] [expr {$yo - 1.05}] 0.3 0.6
    dict lappend levels tail [expr {$yo - 1.05}]
    draw::rect metal3 [expr {$x_ir - 0.9}] [expr {$yo + 0.15}] [expr {$x_d1 + 0.15}] [expr {$yo + 0.75}]
    draw::rect metal3 [expr {$x_ia - 0.9}] [expr {$yo + 1.05}] [expr {$x_o1 + 0.15}] [expr {$yo + 1.75}]
    foreach x [list $x_ia $x_ir] {
        draw::via 2 3 [expr {$x + 0.59}] [expr {$yo - 1.7}] [expr {$x + 0.79}] [expr {$yo - 0.4}]
    }
    draw::via 2 3 [expr {$x_ia - 0.79}] [expr {$yo + 1.1}] [expr {$x_ia - 0.59}] [expr {$yo + 1.7}]
    draw::via 2 3 [expr {$x_ir - 0.79}] [expr {$yo + 0.2}] [expr {$x_ir - 0.59}] [expr {$yo + 0.7}]

    # gates: va from the channel above, r from R_ODP
    set y [dict get $channel va]
    draw::rect metal3 $x_p [expr {$y - 0.3}] [expr {$x_va_low + 0.15}] [expr {$y + 0.3}]
    set y [dict get $channel nb]
    draw::rect metal3 $x_p [expr {$y - 0.3}] [expr {$x_s - 3.5 * 0.68 + 0.15}] [expr {$y + 0.3}]
    set y_pad [expr {$yo + 2.22}]
    draw::rect metal2 [expr {$x_va_low - 0.15}] [expr {$y_pad - 0.04}] [expr {$x_ia + 0.39}] [expr {$y_pad + 0.25}]
    draw::rect metal2 [expr {$x_va_low - 0.15}] [expr {$y_pad - 0.04}] [expr {$x_va_low + 0.15}] [expr {[dict get $channel va] + 0.3}]
    lna_bias::via 2 3 $x_va_low [dict get $channel va] 0.3 0.6
    draw::rect metal2 [expr {$x_ir - 0.39}] [expr {$y_pad - 0.04}] [expr {$x_r + 0.15}] [expr {$y_pad + 0.25}]
    draw::rect metal2 [expr {$x_r - 0.15}] [expr {$y_pad - 0.04}] [expr {$x_r + 0.15}] 61.9

    # rings of the pair to vss
    draw::rect metal3 [expr {$x_vss - 0.15}] 11.0 123.0 11.6
    lna_bias::via 2 3 $x_vss 11.3 0.3 0.6
    foreach x [list $x_ia $x_ir] {
        draw::rect metal1 [expr {$x - 0.5}] 11.1 [expr {$x + 0.5}] [expr {$yo - 2.51}]
        draw::via 1 3 [expr {$x - 0.4}] 11.15 [expr {$x + 0.4}] 11.55
    }

    # OTA PMOS: M_TD/M_TO (ABBA), M_L1/M_L2 and M_O, sources on the vdd bar
    set yb 29.0
    set x_t 119.5
    set x_l 127.0
    set x_o 147.0
    draw::device sg13_lv_pmos M_T $x_t $yb w 8 l 1 nf 4 guard 1 viagate 0
    draw::device sg13_lv_pmos M_L $x_l $yb w 8 l 1 nf 2 guard 1 viagate 0
    draw::device sg13_lv_pmos M_O $x_o $yb w 8 l 1 nf 20 guard 1 viagate 0
    draw::rect metal3 115.0 [expr {$yb - 3.6}] $width [expr {$yb - 0.6}]
    draw::via 2 3 [expr {$width - 2.5}] [expr {$yb - 3.6}] $width [expr {$yb - 0.6}]
    set sources {}
    foreach i {1 3} { lappend sources [draw::stripe $x_t 1 4 $i] }
    lappend sources [draw::stripe $x_l 1 2 1]
    for {set i 1} {$i < 20} {incr i 2} { lappend sources [draw::stripe $x_o 1 20 $i] }
    foreach x $sources {
        draw::via 2 3 [expr {$x - 0.1}] [expr {$yb - 3.5}] [expr {$x + 0.1}] [expr {$yb - 0.7}]
    }
    foreach {x_ring} [list [expr {$x_t - 3.35}] [expr {$x_o - 14.39}]] {
        draw::rect metal1 [expr {$x_ring - 1.0}] [expr {$yb - 3.5}] [expr {$x_ring + 0.16}] [expr {$yb - 0.7}]
        draw::via 1 3 [expr {$x_ring - 0.9}] [expr {$yb - 3.4}] [expr {$x_ring - 0.2}] [expr {$yb - 0.8}]
    }
    set x_ring [expr {$x_l + 1.97}]
    draw::rect metal1 [expr {$x_ring - 0.16}] [expr {$yb - 3.5}] [expr {$x_ring + 1.0}] [expr {$yb - 0.7}]
    draw::via 1 3 [expr {$x_ring + 0.1}] [expr {$yb - 3.4}] [expr {$x_ring + 0.8}] [expr {$yb - 0.8}]

    # gate bars at the bottom; M_TD and M_L1 are diodes
    foreach {x nf} [list $x_t 4 $x_l 2] {
        lna_bias::gate_to_stripe [draw::stripe $x 1 $nf 0] [expr {[draw::gate $x 1 $nf 0] - 0.44}] \
            [expr {[draw::gate $x 1 $nf [expr {$nf - 1}]] + 0.44}] \
            [expr {$yb - 4.3}] [expr {$yb - 4.14}] [expr {$yb - 3.93}] 0.15
    }
    set g0 [draw::gate $x_o 1 20 0]
    draw::rect metal1 [expr {$g0 - 0.44}] [expr {$yb - 4.3}] [expr {[draw::gate $x_o 1 20 19] + 0.44}] [expr {$yb - 4.14}]
    draw::rect metal1 [expr {$g0 - 0.2}] [expr {$yb - 4.33}] [expr {$g0 + 0.2}] [expr {$yb - 4.1}]
    draw::via 1 2 [expr {$g0 - 0.15}] [expr {$yb - 4.33}] [expr {$g0 + 0.15}] [expr {$yb - 4.1}]
    draw::rect metal2 [expr {$g0 - 0.15}] [expr {$yb - 6.15}] [expr {$g0 + 0.15}] [expr {$yb - 4.1}]
    draw::rect metal2 [expr {$x_o1 - 0.15}] [expr {$yb - 6.15}] [expr {$g0 + 0.15}] [expr {$yb - 5.85}]

    # drains: nsum and r over M_TD/M_TO, d1 and o1 over the loads, ota over M_O
    foreach i {0 4} {
        set x [draw::stripe $x_t 1 4 $i]
        draw::via 2 3 [expr {$x - 0.1}] [expr {$yb + 2.4}] [expr {$x + 0.1}] [expr {$yb + 3.2}]
    }
    set x_nsum [dict get $trunks nsum]
    draw::rect metal3 [expr {$x_nsum - 0.15}] [expr {$yb + 2.3}] [expr {[draw::stripe $x_t 1 4 4] + 0.2}] [expr {$yb + 3.3}]
    lna_bias::via 2 3 $x_nsum [expr {$yb + 2.8}] 0.3 0.6
    dict lappend levels nsum [expr {$yb + 2.8}]
    set x [draw::stripe $x_t 1 4 2]
    draw::via 2 3 [expr {$x - 0.1}] [expr {$yb + 0.8}] [expr {$x + 0.1}] [expr {$yb + 1.8}]
    draw::rect metal3 [expr {$x - 0.2}] [expr {$yb + 0.7}] [expr {$x_r + 0.15}] [expr {$yb + 1.9}]
    lna_bias::via 2 3 $x_r [expr {$yb + 1.3}] 0.3 1.2

    set x [draw::stripe $x_l 1 2 0]
    draw::via 2 3 [expr {$x - 0.1}] [expr {$yb + 0.8}] [expr {$x + 0.1}] [expr {$yb + 1.6}]
    draw::rect metal3 [expr {$x_d1 - 0.15}] [expr {$yb + 0.7}] [expr {$x + 0.2}] [expr {$yb + 1.7}]
    draw::rect metal2 [expr {$x_d1 - 0.15}] [expr {$yo + 0.15}] [expr {$x_d1 + 0.15}] [expr {$yb + 1.7}]
    lna_bias::via 2 3 $x_d1 [expr {$yo + 0.45}] 0.3 0.6
    lna_bias::via 2 3 $x_d1 [expr {$yb + 1.2}] 0.3 1.0
    set x [draw::stripe $x_l 1 2 2]
    draw::via 2 3 [expr {$x - 0.1}] [expr {$yb + 2.2}] [expr {$x + 0.1}] [expr {$yb + 3.2}]
    draw::rect metal3 [expr {$x - 0.2}] [expr {$yb + 2.1}] [expr {$x_o1 + 0.15}] [expr {$yb + 3.3}]

    for {set i 0} {$i <= 20} {incr i 2} {
        set x [draw::stripe $x_o 1 20 $i]
        draw::via 2 3 [expr {$x - 0.1}] [expr {$yb + 0.8}] [expr {$x + 0.1}] [expr {$yb + 3.4}]
    }
    draw::rect metal3 [expr {[draw::stripe $x_o 1 20 0] - 0.2}] [expr {$yb + 0.7}] [expr {[draw::stripe $x_o 1 20 20] + 0.2}] [expr {$yb + 3.5}]
    draw::via 2 3 [expr {$g0 - 0.15}] [expr {$yb + 1.8}] [expr {$g0 + 0.15}] [expr {$yb + 2.4}]
    draw::rect metal2 [expr {$g0 - 0.15}] [expr {$yb + 1.8}] [expr {$g0 + 0.15}] 44.8

    # o1 trunk from the OTA pair up to the Miller capacitor's top plate
    draw::rect metal2 [expr {$x_o1 - 0.15}] [expr {$yo + 1.05}] [expr {$x_o1 + 0.15}] 47.15
    lna_bias::via 2 3 $x_o1 [expr {$yo + 1.4}] 0.3 0.7
    lna_bias::via 2 3 $x_o1 [expr {$yb + 2.7}] 0.3 1.2
    draw::rect metal2 $x_o1 46.85 133.0 47.15
    draw::via 2 6 133.0 46.0 135.0 48.0
    draw::rect metal6 132.5 45.5 135.5 52.0

    # ota track: M_O, the net trunk and R_Z
    set x_ota [dict get $trunks ota]
    draw::rect metal3 [expr {$x_ota - 0.15}] 44.2 [expr {$g0 + 0.15}] 44.8
    lna_bias::via 2 3 $x_ota 44.5 0.3 0.6
    dict lappend levels ota 44.5
    lna_bias::via 2 3 $g0 44.5 0.3 0.6
    draw::rect metal2 127.85 44.2 128.15 60.9
    lna_bias::via 2 3 128.0 44.5 0.3 0.6

    # Miller capacitor: o1 on the top plate, nz on the bottom plate
    draw::device cap_cmim C_C 146.2 66.0 w 30 l 30

    # R_OD as R_ODS (eight rsil bars of 17.5 um in series) then R_ODP, and R_Z
    set yres 71.0
    set x_s 118.5
    # the generator's ring around rsil sits too close to its EXTBlock, so R_ODS gets our own
    draw::device rsil R_ODS $x_s $yres w 0.5 l 17.5 nx 8 bar 0 guard 0
    lna_bias::ring [expr {$x_s - 3.5}] [expr {$yres - 9.97}] [expr {$x_s + 3.5}] [expr {$yres + 9.97}] 0.3
    draw::device rppd R_ODP 124.0 $yres w 1 l 18 bar 0
    draw::device rppd R_Z 128.0 $yres w 1 l 20 bar 0
    for {set i 0} {$i < 7} {incr i} {
        set xa [expr {$x_s + ($i - 3.5) * 0.68 - 0.18}]
        set xb [expr {$x_s + ($i - 2.5) * 0.68 + 0.18}]
        if {$i % 2 == 0} {
            draw::rect metal2 $xa [expr {$yres - 9.095}] $xb [expr {$yres - 8.805}]
        } else {
            draw::rect metal2 $xa [expr {$yres + 8.805}] $xb [expr {$yres + 9.095}]
        }
    }
    set x_nb_low [expr {$x_s - 3.5 * 0.68}]
    draw::rect metal2 [expr {$x_nb_low - 0.15}] [expr {$yres + 8.805}] [expr {$x_nb_low + 0.15}] [expr {[dict get $channel nb] + 0.3}]
    lna_bias::via 2 3 $x_nb_low [dict get $channel nb] 0.3 0.6
    draw::rect metal2 [expr {$x_s + 3.5 * 0.68 - 0.18}] [expr {$yres + 8.805}] 124.0 [expr {$yres + 9.425}]
    draw::rect metal2 127.57 [expr {$yres + 10.055}] 130.3 [expr {$yres + 10.425}]
    draw::via 2 5 129.3 80.7 130.3 81.7
    draw::rect metal5 129.3 80.7 131.0 81.7

    # resistor rings to a vss line below them
    draw::rect metal3 [expr {$x_vss - 0.15}] 58.6 129.3 59.4
    lna_bias::via 2 3 $x_vss 59.0 0.3 0.8
    foreach {x1 x2 top} [list 116.0 117.2 [expr {$yres - 9.97 - 0.16}] 122.9 123.6 [expr {$yres - 10.07}] 126.9 127.6 [expr {$yres - 11.07}]] {
        draw::rect metal1 $x1 58.7 $x2 [expr {$top + 0.16}]
        draw::via 1 3 [expr {$x1 + 0.1}] 58.75 [expr {$x2 - 0.1}] 59.25
    }

    # net trunks between the array and the right-hand column
    dict for {net ys} $levels {
        set x [dict get $trunks $net]
        draw::rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }

    # ports
    draw::pin va metal2 [expr {$x_va - 0.3}] [expr {$height - 0.5}] [expr {$x_va + 0.3}] $height
    draw::pin vg2 metal2 [expr {$x_vg2 - 0.15}] [expr {$height - 0.5}] [expr {$x_vg2 + 0.15}] $height
    draw::pin vbn metal3 [expr {$width - 1.0}] [expr {[dict get $channel vbn] - 0.3}] $width [expr {[dict get $channel vbn] + 0.3}]
    draw::pin pg metal3 0 [expr {$yp - 6.1}] 1.0 [expr {$yp - 5.5}]
    draw::pin ota metal3 0 [expr {$y_ota - 0.15}] 1.0 [expr {$y_ota + 0.15}]
    draw::pin iref metal2 [expr {$x_iref - 0.15}] 0 [expr {$x_iref + 0.15}] 0.5
    draw::pin vss metal3 0 [expr {$height - $rail}] $width $height
    draw::pin vdd metal3 0 0 $width $rail
}
