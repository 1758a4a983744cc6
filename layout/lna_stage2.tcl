# lna_stage2: common-source stage with its coupling capacitor, gate feed and rppd load

proc draw_lna_stage2 {} {
    set pitch 0.51

    # M3, 24 fingers of 5 um, centred on the origin
    draw::device sg13_lv_nmos M3 0 0 w 5 l 0.13 nf 24 guard 1
    set left [draw::stripe 0 0.13 24 0]
    set right [draw::stripe 0 0.13 24 24]

    # gate bars on Metal2 at both ends of the fingers, joined on the left
    set gate_left [expr {[draw::gate 0 0.13 24 0] - 0.1}]
    set gate_right [expr {[draw::gate 0 0.13 24 23] + 0.1}]
    draw::rect metal2 -9.5 2.575 $gate_right 2.865
    draw::rect metal2 -9.5 -2.865 $gate_right -2.575
    draw::rect metal2 -9.5 -2.865 -7.5 29.64

    # the generator leaves 0.08 um notches between the gate pads on Metal1
    draw::rect metal1 [expr {$gate_left + 0.02}] 2.615 [expr {$gate_right - 0.02}] 2.825
    draw::rect metal1 [expr {$gate_left + 0.02}] -2.825 [expr {$gate_right - 0.02}] -2.615

    # drains to the o2 bar, sources to the vss bar, on Metal3
    draw::rect metal3 [expr {$left - 0.1}] 0.2 26 2.2
    draw::rect metal3 -7.5 -5.0 7.5 -0.2
    for {set i 0} {$i <= 24} {incr i} {
        set x [draw::stripe 0 0.13 24 $i]
        if {$i % 2 == 0} {
            draw::via 2 3 [expr {$x - 0.1}] 0.4 [expr {$x + 0.1}] 2.0
        } else {
            draw::via 2 3 [expr {$x - 0.1}] -2.0 [expr {$x + 0.1}] -0.4
        }
    }

    # guard ring to the vss bar at its corners, clear of the gate bar
    foreach x {-6.9 6.9} {
        draw::rect metal1 [expr {$x - 0.6}] -5.0 [expr {$x + 0.6}] -3.12
        draw::via 1 3 [expr {$x - 0.4}] -4.8 [expr {$x + 0.4}] -3.6
    }

    # R_L2 above the drain end: o2 on its lower head, vdd on its upper head
    draw::device rppd R_L2 20 4 w 10 l 1.96 bar 0
    draw::rect metal3 14.0 0.2 26 3.0
    draw::via 2 3 15.1 2.6 24.9 2.96
    draw::rect metal3 14.0 5.0 26.0 8.0
    draw::via 2 3 15.1 5.04 24.9 5.40

    # C_C2, three units in a row: bottom plates on d1 (tank side), top plates on the gate
    foreach x {0 28 56} {
        draw::device cap_cmim C_C2_$x $x 24 w 25.82 l 25.82
    }
    draw::rect metal5 13.51 10.49 14.49 37.51
    draw::rect metal5 41.51 10.49 42.49 37.51
    draw::rect metal6 12.71 11.29 15.29 36.71
    draw::rect metal6 40.71 11.29 43.29 36.71

    # gate up to the top plates
    draw::via 2 6 -9.5 4.5 -7.5 6.5
    draw::rect metal6 -10.0 4.0 -7.0 12.0

    # R_B2 on the left: gate at its upper head, vg2 at its lower head
    draw::device rppd R_B2 -14 10 w 1 l 38.42 bar 0
    draw::rect metal2 -14.43 29.26 -7.5 29.64

    # resistor guard rings to vss
    draw::rect metal1 25.5 3.5 27.2 4.5
    draw::via 1 3 26.4 3.6 27.1 4.4
    draw::rect metal3 26.4 -5.0 27.2 4.5
    draw::rect metal3 7.5 -5.0 27.2 -4.0
    draw::rect metal1 -14.5 -11.5 -13.5 -10.15
    draw::via 1 3 -14.4 -11.4 -13.6 -10.6
    draw::rect metal3 -14.5 -11.5 -7.5 -10.5
    draw::rect metal3 -8.5 -11.5 -6.5 -4.0

    # ports
    draw::pin d1 metal5 -13.0 12.0 -11.0 14.0
    draw::pin vg2 metal2 -14.43 -9.635 -13.57 -9.265
    draw::pin o2 metal3 24.0 0.2 26.0 3.0
    draw::pin vdd metal3 14.0 6.0 26.0 8.0
    draw::pin vss metal3 -5.0 -5.0 5.0 -4.0
}
