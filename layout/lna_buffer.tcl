# lna_buffer: follower M4 over sink M5, R_B4 above them, C_C3 and C_OUT in a 4 x 2 MIM array

proc draw_lna_buffer {} {
    set left -44.5
    set right 86.0
    set bottom -9.0

    # M5 at the origin, M4 above, their guard rings joined into one row between them
    set sink_length 0.26
    set follower_length 0.13
    set y4 6.6
    draw::device sg13_lv_nmos M5 0 0 w 5 l $sink_length nf 104 guard 1
    draw::device sg13_lv_nmos M4 0 $y4 w 5 l $follower_length nf 104 guard 1
    draw::rect psd -27.18 3.1 27.18 3.5
    # the rings meet on Metal1 only at M4's ends: a whole Metal1 row between them would be a
    # wide line beside the inner gate bars
    draw::rect metal1 -27.11 3.1 -26.61 3.5
    draw::rect metal1 26.61 3.1 27.11 3.5

    # stripes: M5 drains and M4 sources up or down to the source plate between them, M4
    # drains to the vdd plate above, M5 sources to the vss plate below
    for {set i 0} {$i <= 104} {incr i} {
        set x [draw::stripe 0 $sink_length 104 $i]
        if {$i % 2 == 0} {
            draw::via 2 3 [expr {$x - 0.1}] 0.45 [expr {$x + 0.1}] 2.1
        } else {
            draw::via 2 3 [expr {$x - 0.1}] -2.1 [expr {$x + 0.1}] -0.45
        }
        set x [draw::stripe 0 $follower_length 104 $i]
        if {$i % 2 == 0} {
            draw::via 2 3 [expr {$x - 0.1}] [expr {$y4 + 0.45}] [expr {$x + 0.1}] [expr {$y4 + 2.1}]
        } else {
            draw::via 2 3 [expr {$x - 0.1}] [expr {$y4 - 2.1}] [expr {$x + 0.1}] [expr {$y4 - 0.45}]
        }
    }

    # plates on Metal3, and Metal4 where the current runs along them
    draw::rect metal3 -35.0 $bottom 35.0 -0.3
    draw::rect metal3 -34.0 0.3 64.0 [expr {$y4 - 0.3}]
    draw::rect metal4 -34.0 0.3 64.0 [expr {$y4 - 0.3}]
    draw::via 3 4 -33.8 0.5 63.8 [expr {$y4 - 0.5}]
    draw::rect metal3 $left [expr {$y4 + 0.3}] 27.5 15.0
    draw::rect metal4 $left [expr {$y4 + 0.3}] 27.5 15.0
    draw::via 3 4 [expr {$left + 0.2}] [expr {$y4 + 0.5}] 27.3 14.8

    # M5's ring down to the vss plate at both sides, clear of the vbn bar
    set edge [draw::stripe 0 $sink_length 104 104]
    foreach x1 [list [expr {-$edge - 1.72}] [expr {$edge + 0.42}]] {
        draw::rect metal1 $x1 -2.0 [expr {$x1 + 1.3}] -0.6
        draw::via 1 3 [expr {$x1 + 0.4}] -1.9 [expr {$x1 + 1.2}] -0.7
    }

    # gate bars over both gate rows of each device, on Metal1 because the generator leaves
    # 0.08 um notches between the pads, and on Metal2 because a lone pad is under the least
    # Metal2 area. The outer bars run left: M5's to vbn, M4's to the gate riser.
    foreach length [list $sink_length $follower_length] y [list 0 $y4] {
        set gate_left [expr {[draw::gate 0 $length 104 0] - 0.1}]
        set gate_right [expr {[draw::gate 0 $length 104 103] + 0.1}]
        foreach side {-1 1} {
            set inner [expr {$y + $side * 2.615}]
            set outer [expr {$y + $side * 2.825}]
            draw::rect metal1 [expr {$gate_left + 0.02}] [expr {min($inner, $outer)}] \
                [expr {$gate_right - 0.02}] [expr {max($inner, $outer)}]
            set inner [expr {$y + $side * 2.575}]
            set outer [expr {$y + $side * 2.865}]
            draw::rect metal2 $gate_left [expr {min($inner, $outer)}] $gate_right [expr {max($inner, $outer)}]
        }
    }
    draw::rect metal2 $left -2.865 0 -2.575
    draw::rect metal2 -42.5 [expr {$y4 + 2.575}] 0 [expr {$y4 + 2.865}]

    # gate riser on the left, below C_C3's bottom plates (o2) and up into its top plates
    draw::rect metal2 -42.5 [expr {$y4 + 2.575}] -40.5 18.7
    draw::rect metal5 -42.5 16.3 -40.5 18.7
    draw::via 2 6 -42.4 16.5 -40.6 18.5
    draw::rect metal6 -43.3 15.6 -39.7 22.0

    # R_B4 lying above the vdd plate: gate head on the left, vdd head on the right
    draw::device_turned rppd R_B4 -18.0 17.5 90 w 1 l 38.42 bar 0 guard 0
    draw::rect metal2 -42.5 17.07 -37.265 17.93
    draw::via 2 3 1.3 17.15 1.6 17.85
    draw::rect metal3 1.0 14.0 1.9 18.0

    # MIM array at a 32.2 um pitch: C_C3 in the lower row, columns 0 to 2, C_OUT in the
    # upper row and in the lower row's column 3. Every top plate is on the follower's side
    # (gate, source), so the bottom plates' substrate load falls on o2 and out.
    set pitch 32.2
    set x0 -27.0
    set row0 35.6
    set row1 [expr {$row0 + $pitch}]
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        if {$column < 3} {
            draw::device cap_cmim C_C3_$column $x $row0 w 29.81 l 29.81
        } else {
            draw::device cap_cmim C_OUT_4 $x $row0 w 28.28 l 28.28
        }
        draw::device cap_cmim C_OUT_$column $x $row1 w 28.28 l 28.28
    }
    # plates joined across the gaps in each row
    for {set gap 0} {$gap < 3} {incr gap} {
        set middle [expr {$x0 + ($gap + 0.5) * $pitch}]
        if {$gap < 2} {
            draw::rect metal5 [expr {$middle - 0.7}] [expr {$row0 - 15.0}] [expr {$middle + 0.7}] [expr {$row0 + 15.0}]
            draw::rect metal6 [expr {$middle - 1.5}] [expr {$row0 - 14.0}] [expr {$middle + 1.5}] [expr {$row0 + 14.0}]
        }
        draw::rect metal5 [expr {$middle - 1.5}] [expr {$row1 - 14.0}] [expr {$middle + 1.5}] [expr {$row1 + 14.0}]
        draw::rect metal6 [expr {$middle - 2.3}] [expr {$row1 - 13.0}] [expr {$middle + 2.3}] [expr {$row1 + 13.0}]
    }
    # C_OUT_4 up to C_OUT_3
    set x3 [expr {$x0 + 3 * $pitch}]
    draw::rect metal5 [expr {$x3 - 9.6}] [expr {$row0 + 14.54}] [expr {$x3 + 9.6}] [expr {$row1 - 14.54}]
    draw::rect metal6 [expr {$x3 - 7.6}] [expr {$row0 + 13.74}] [expr {$x3 + 7.6}] [expr {$row1 - 13.74}]

    # source riser from the source plate up to C_OUT's top plates, below C_OUT_4's bottom plate
    draw::rect metal3 58.0 0.3 64.0 19.0
    draw::rect metal4 58.0 0.3 64.0 19.0
    draw::via 3 4 58.2 [expr {$y4 - 0.5}] 63.8 18.8
    draw::rect metal5 58.0 14.0 64.0 19.3
    draw::via 4 6 58.2 14.5 63.8 18.8
    draw::rect metal6 57.5 13.5 64.5 23.0

    # ports
    draw::rect metal5 $left 25.0 -42.0 46.0
    draw::pin o2 metal5 $left 25.0 -42.5 46.0
    draw::rect metal2 $left -3.5 -42.5 -1.5
    draw::rect metal3 $left -3.5 -42.5 -1.5
    draw::via 2 3 [expr {$left + 0.1}] -3.4 -42.6 -1.6
    draw::pin vbn metal3 $left -3.5 -42.5 -1.5
    draw::rect metal5 84.0 60.0 $right 75.0
    draw::pin out metal5 85.0 60.0 $right 75.0
    draw::pin vdd metal3 $left [expr {$y4 + 0.3}] -42.5 15.0
    draw::pin vss metal3 -35.0 $bottom 35.0 -8.0
}
