# lna_stage1: cascode input stage, M1 on the bottom edge under M2, MIM units above

namespace eval stage1 {}

# substrate tie on a rectangle: p+ diffusion, a row of contacts, Metal1
proc stage1::tie {x1 y1 x2 y2} {
    draw::rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set c [expr {($x1 + $x2) / 2.0}]
        draw::rect psc [expr {$c - 0.08}] [expr {$y1 + 0.1}] [expr {$c + 0.08}] [expr {$y2 - 0.1}]
    } else {
        set c [expr {($y1 + $y2) / 2.0}]
        draw::rect psc [expr {$x1 + 0.1}] [expr {$c - 0.08}] [expr {$x2 - 0.1}] [expr {$c + 0.08}]
    }
    draw::rect metal1 $x1 $y1 $x2 $y2
}

# Low-gain switch right of C_F, above stage 2 in the core: R_LG from d1, M_LG to vdd and
# the inverter that drives its gate, with lg on the right edge
proc stage1::low_gain {} {
    # d1 up the right edge on TopMetal1, clear of C_F's top plates, and down to R_LG's
    # lower head
    draw::rect metal6 86.5 2.0 91.0 55.0
    draw::rect metal6 86.5 51.3 112.0 55.0
    draw::rect metal3 92.1 51.5 111.9 57.65
    draw::via 3 6 92.4 51.8 111.6 54.7
    draw::device rppd R_LG 102.0 58.0 w 20 l 0.6 bar 0
    draw::via 2 3 92.2 57.32 111.8 57.6

    # lgx: R_LG's upper head to M_LG's drains, 0.7 um clear of the d1 plate
    set cx 134.0
    set cy 67.0
    set fingers 72
    draw::via 2 3 92.2 58.4 111.8 58.68
    draw::rect metal3 92.1 58.355 111.9 66.8
    draw::rect metal3 111.9 [expr {$cy - 2.2}] 116.0 [expr {$cy - 0.2}]
    draw::device sg13_lv_pmos M_LG $cx $cy w 5 l 0.13 nf $fingers guard 1
    draw::rect metal3 [expr {[draw::stripe $cx 0.13 $fingers 0] - 0.1}] [expr {$cy - 2.2}] \
        [expr {[draw::stripe $cx 0.13 $fingers $fingers] + 0.1}] [expr {$cy - 0.2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [draw::stripe $cx 0.13 $fingers $i]
        if {$i % 2 == 0} {
            draw::via 2 3 [expr {$x - 0.1}] [expr {$cy + 0.45}] [expr {$x + 0.1}] [expr {$cy + 2.0}]
        } else {
            draw::via 2 3 [expr {$x - 0.1}] [expr {$cy - 2.0}] [expr {$x + 0.1}] [expr {$cy - 0.4}]
        }
    }

    # R_LG's ring to the vss line
    draw::rect metal1 112.5 57.4 113.8 58.6
    draw::via 1 4 112.9 57.5 113.7 58.5

    # sources and the n-well ring (at its sides, clear of the gate pads) on a Metal3 plate
    # up to the vdd rail, 0.6 um above the drain bar as a wide plate needs
    set ring [expr {[draw::stripe $cx 0.13 $fingers $fingers] - $cx + 0.59}]
    set left [expr {$cx - $ring}]
    set right [expr {$cx + $ring}]
    draw::rect metal3 [expr {$left - 0.95}] [expr {$cy + 0.4}] [expr {$right + 0.95}] 81.42
    draw::rect metal3 91.0 78.7 162.0 81.42
    foreach {x1 x2} [list [expr {$left - 0.95}] [expr {$left + 0.15}] [expr {$right - 0.15}] [expr {$right + 0.95}]] {
        draw::rect metal1 $x1 [expr {$cy + 0.3}] $x2 [expr {$cy + 2.2}]
        draw::via 1 3 [expr {$x1 + 0.1}] [expr {$cy + 0.5}] [expr {$x2 - 0.1}] [expr {$cy + 2.0}]
    }

    # gate bars on Metal2 at both ends of the fingers, joined on the right
    set gate_left [expr {[draw::gate $cx 0.13 $fingers 0] - 0.1}]
    set gate_right [expr {[draw::gate $cx 0.13 $fingers [expr {$fingers - 1}]] + 0.1}]
    set join [expr {$right + 1.45}]
    draw::rect metal2 $gate_left [expr {$cy + 2.575}] [expr {$join + 1.0}] [expr {$cy + 2.865}]
    draw::rect metal2 $gate_left [expr {$cy - 2.865}] [expr {$join + 1.0}] [expr {$cy - 2.575}]
    draw::rect metal2 $join [expr {$cy - 2.865}] [expr {$join + 1.0}] [expr {$cy + 2.865}]
    draw::rect metal1 [expr {$gate_left + 0.02}] [expr {$cy + 2.615}] [expr {$gate_right - 0.02}] [expr {$cy + 2.825}]
    draw::rect metal1 [expr {$gate_left + 0.02}] [expr {$cy - 2.825}] [expr {$gate_right - 0.02}] [expr {$cy - 2.615}]

    # inverter: M_GP over M_GN, lgb on the left stripes, the rails on the right ones
    set ix 161.0
    draw::device sg13_lv_pmos M_GP $ix 70.0 w 1 l 0.13 nf 1 guard 1
    draw::device sg13_lv_nmos M_GN $ix 62.0 w 1 l 0.13 nf 1 guard 1
    foreach y {70.0 62.0} {
        draw::via 2 3 [expr {$ix - 0.355}] [expr {$y - 0.365}] [expr {$ix - 0.155}] [expr {$y + 0.365}]
        draw::via 2 3 [expr {$ix + 0.155}] [expr {$y - 0.365}] [expr {$ix + 0.355}] [expr {$y + 0.365}]
    }
    draw::rect metal3 [expr {$ix - 0.4}] 61.6 [expr {$ix - 0.1}] 70.4
    draw::rect metal3 $join 65.5 [expr {$ix - 0.1}] 66.5
    draw::via 2 3 [expr {$join + 0.1}] 65.6 [expr {$join + 0.9}] 66.4
    draw::rect metal3 [expr {$ix + 0.155}] 69.6 [expr {$ix + 0.355}] 72.0
    draw::rect metal3 [expr {$ix + 0.155}] 58.5 [expr {$ix + 0.355}] 62.4

    # the gate pads left unused, grown to the least Metal2 area
    draw::rect metal2 [expr {$ix - 0.15}] 60.6 [expr {$ix + 0.15}] 61.425
    draw::rect metal2 [expr {$ix - 0.15}] 70.575 [expr {$ix + 0.15}] 71.4

    # lg on both gates, out to the right edge
    draw::rect metal2 [expr {$ix - 0.1}] 62.575 [expr {$ix + 0.1}] 69.425
    draw::rect metal2 [expr {$ix - 0.1}] 65.2 [expr {$ix + 5.0}] 66.0
    draw::via 2 3 [expr {$ix + 4.1}] 65.3 [expr {$ix + 4.9}] 65.9
    draw::rect metal3 [expr {$ix + 4.0}] 64.6 [expr {$ix + 5.0}] 66.6

    # M_GP's ring to vdd, M_GN's ring and source to vss
    draw::rect metal1 [expr {$ix - 0.8}] 71.05 [expr {$ix + 0.8}] 73.5
    draw::via 1 3 [expr {$ix - 0.7}] 72.0 [expr {$ix + 0.7}] 73.3
    draw::rect metal3 [expr {$ix - 0.8}] 72.0 [expr {$ix + 0.8}] 81.42
    draw::rect metal1 [expr {$ix - 0.8}] 57.0 [expr {$ix + 0.8}] 60.95
    draw::via 1 4 [expr {$ix - 0.7}] 57.2 [expr {$ix + 0.7}] 58.8

    # vss from the trunk under C_T along Metal4 to the inverter
    draw::rect metal4 82.0 55.0 85.0 59.0
    draw::rect metal4 82.0 57.0 162.0 59.0
}

proc draw_lna_stage1 {} {
    set p 0.51
    set xc 32.21
    set y1 4.52
    set y2 [expr {$y1 + 6.36}]

    # M1 on the bottom edge, a one-finger dummy at each end, M2 above
    # generated with the gate contacts on one end only: M1 at the bottom, M2 at the top
    draw::device sg13_lv_nmos M1 $xc $y1 w 5 l 0.13 nf 30 guard 0 topc 0 botc 1
    draw::device sg13_lv_nmos M2 $xc $y2 w 5 l 0.13 nf 40 guard 0 topc 1 botc 0
    foreach side {-1 1} name {M1_DL M1_DR} {
        set xd [expr {$xc + $side * 8.415}]
        draw::device sg13_lv_nmos $name $xd $y1 w 5 l 0.13 nf 1 guard 0 topc 0 botc 1
        # gate pad and both stripes to the tie below: every terminal on vss
        draw::rect metal1 [expr {$xd - 0.385}] 0.3 [expr {$xd + 0.385}] [expr {$y1 - 2.3}]
        draw::rect metal2 [expr {$xd - 0.15}] 0.3 [expr {$xd + 0.15}] [expr {$y1 - 2.48}]
    }

    # stripes at xc + k * p: M1 k -15..15 (odd s1, even casc), M2 k -20..20 (odd d1,
    # even casc), so every casc stripe of M1 runs straight into one of M2
    for {set k -20} {$k <= 20} {incr k} {
        set x [expr {$xc + $k * $p}]
        if {$k % 2 == 0} {
            # casc: M2's stripes down to the bar, M1's up to it
            draw::rect metal2 [expr {$x - 0.1}] [expr {$y2 - 2.7}] [expr {$x + 0.1}] [expr {$y2 - 2.4}]
            draw::rect metal1 [expr {$x - 0.13}] [expr {$y2 - 2.87}] [expr {$x + 0.13}] [expr {$y2 - 2.4}]
            if {abs($k) <= 14} {
                draw::rect metal2 [expr {$x - 0.1}] [expr {$y1 + 2.4}] [expr {$x + 0.1}] [expr {$y1 + 2.7}]
                draw::rect metal1 [expr {$x - 0.13}] [expr {$y1 + 2.4}] [expr {$x + 0.13}] [expr {$y1 + 2.75}]
            }
        } else {
            # d1 up to the Metal3 plate over M2
            draw::via 2 3 [expr {$x - 0.1}] [expr {$y2 - 2.1}] [expr {$x + 0.1}] [expr {$y2 + 2.0}]
            if {abs($k) <= 15} {
                # s1 up to the Metal3 plate over M1
                draw::via 2 3 [expr {$x - 0.1}] [expr {$y1 - 2.15}] [expr {$x + 0.1}] [expr {$y1 + 2.3}]
            }
        }
    }
    # casc bar between the two devices, Metal2 and Metal1
    draw::rect metal2 [expr {$xc - 10.3}] [expr {$y1 + 2.68}] [expr {$xc + 10.3}] [expr {$y1 + 3.68}]
    draw::rect metal1 [expr {$xc - 10.33}] [expr {$y1 + 2.71}] [expr {$xc + 10.33}] [expr {$y1 + 3.63}]

    # M1's gate bar at the bottom (the generator leaves 0.08 um notches between the
    # Metal1 pads), up to Metal3 and left to the gate riser
    set g0 [expr {$xc - 7.395}]
    draw::rect metal1 [expr {$g0 - 0.2}] [expr {$y1 - 2.73}] [expr {2 * $xc - $g0 + 0.2}] [expr {$y1 - 2.52}]
    draw::rect metal2 [expr {$xc - 7.5}] [expr {$y1 - 3.27}] [expr {$xc + 7.5}] [expr {$y1 - 2.48}]
    draw::via 2 3 [expr {$xc - 7.45}] [expr {$y1 - 3.22}] [expr {$xc + 7.45}] [expr {$y1 - 2.53}]
    draw::rect metal3 18.2 [expr {$y1 - 3.27}] [expr {$xc + 7.5}] [expr {$y1 - 2.48}]

    # M2's gate bar at the top, on vdd
    set h0 [expr {$xc - 9.945}]
    draw::rect metal1 [expr {$h0 - 0.2}] [expr {$y2 + 2.52}] [expr {2 * $xc - $h0 + 0.2}] [expr {$y2 + 2.73}]
    draw::rect metal2 [expr {$xc - 10.05}] [expr {$y2 + 2.48}] [expr {$xc + 10.05}] [expr {$y2 + 3.27}]
    draw::via 2 3 [expr {$xc - 10.0}] [expr {$y2 + 2.53}] [expr {$xc + 10.0}] [expr {$y2 + 3.22}]

    # substrate ring around both devices and the dummies; its bottom side is the vss port
    set rx1 [expr {$xc - 11.21}]
    set rx2 [expr {$xc + 11.21}]
    stage1::tie $rx1 0.3 $rx2 0.9
    stage1::tie $rx1 14.3 $rx2 14.66
    stage1::tie $rx1 0.3 [expr {$rx1 + 0.36}] 14.66
    stage1::tie [expr {$rx2 - 0.36}] 0.3 $rx2 14.66
    draw::via 1 3 [expr {$rx1 + 0.4}] 0.4 [expr {$rx2 - 0.4}] 0.8
    draw::rect metal2 [expr {$rx1 + 0.3}] 0.3 [expr {$rx2 - 0.3}] 0.9
    draw::rect metal3 $rx1 0.0 $rx2 0.85
    draw::via 3 4 [expr {$rx1 + 0.1}] 0.1 [expr {$rx2 - 0.1}] 0.6
    # vss along the bottom on Metal4, to the trunk that climbs under C_T to C_F
    draw::rect metal4 $rx1 0.0 85.0 0.7
    draw::rect metal4 82.0 0.0 85.0 55.0

    # s1: Metal3/Metal4 plate over M1, left under C_EX's bottom plate
    set s1y1 [expr {$y1 - 2.2}]
    set s1y2 [expr {$y1 + 2.4}]
    draw::rect metal3 10.0 $s1y1 [expr {$xc + 7.9}] $s1y2
    draw::rect metal4 10.0 $s1y1 [expr {$xc + 7.9}] $s1y2
    draw::via 3 4 [expr {$xc - 7.8}] [expr {$s1y1 + 0.1}] [expr {$xc + 7.8}] [expr {$s1y2 - 0.1}]
    draw::via 3 5 10.1 [expr {$s1y1 + 0.1}] 16.9 [expr {$s1y2 - 0.1}]

    # C_EX: top plate on the gate, bottom plate on s1 (the s1 port at the left edge)
    draw::device cap_cmim C_EX 8.765 9.965 w 16.33 l 16.33

    # gate riser: the strip on Metal3 to Metal5 (Metal2 too along M1), up beside C_EX
    # on Metal5 and TopMetal1 (joined to C_EX's top plate), into C_IN's bottom plates
    # (Metal4 only in short via stacks along M1: a whole Metal4 strip beside s1's plate
    # would add gate-s1 capacitance)
    draw::rect metal5 18.2 [expr {$y1 - 3.27}] [expr {$xc + 7.5}] [expr {$y1 - 2.48}]
    draw::rect metal4 18.2 [expr {$y1 - 3.27}] 20.6 [expr {$y1 - 2.48}]
    draw::via 3 5 18.3 [expr {$y1 - 3.22}] 20.5 [expr {$y1 - 2.53}]
    for {set x [expr {$xc - 7.0}]} {$x < $xc + 7.5} {set x [expr {$x + 2.0}]} {
        draw::rect metal4 [expr {$x - 0.3}] [expr {$y1 - 3.27}] [expr {$x + 0.3}] [expr {$y1 - 2.48}]
        draw::via 3 5 [expr {$x - 0.25}] [expr {$y1 - 3.22}] [expr {$x + 0.25}] [expr {$y1 - 2.53}]
    }
    draw::rect metal5 18.2 [expr {$y1 - 3.27}] 20.6 19.6
    draw::via 5 6 18.3 2.32 20.5 17.61
    draw::rect metal6 16.0 2.0 20.82 17.93

    # d1: Metal3/4/5 plate over M2, right over R_P to C_T
    set d1y1 [expr {$y2 - 2.2}]
    set d1y2 [expr {$y2 + 2.2}]
    set d1x1 [expr {$xc - 9.9}]
    draw::rect metal3 $d1x1 $d1y1 62.0 $d1y2
    draw::rect metal4 $d1x1 $d1y1 62.0 $d1y2
    draw::rect metal5 $d1x1 $d1y1 62.0 $d1y2
    draw::via 3 5 [expr {$d1x1 + 0.1}] [expr {$d1y1 + 0.1}] 61.9 [expr {$d1y2 - 0.1}]
    # TopMetal1 bridge over the vdd strip to C_T0's top plate
    draw::via 5 6 58.2 [expr {$d1y1 + 0.1}] 61.8 [expr {$d1y2 - 0.1}]
    draw::rect metal6 57.78 [expr {$d1y1 - 0.22}] 68.2 [expr {$d1y2 + 0.22}]

    # vdd: Metal3/Metal4 over the top of the block to the C_T plates
    set vy1 [expr {$y2 + 2.48}]
    draw::rect metal3 $rx1 $vy1 65.3 18.8
    draw::rect metal4 $rx1 $vy1 65.3 18.8
    draw::via 3 4 [expr {$rx1 + 0.1}] [expr {$vy1 + 0.1}] 65.2 18.7
    draw::via 4 5 62.72 [expr {$vy1 + 0.1}] 65.2 18.7

    # tank resistors: R_P (rsil) d1 below, dp above; R_P2 (rppd) dp below, vdd above
    # (no guard ring: the kit's ring sits too close to the rsil EXTBlock)
    draw::device rsil R_P 47.5 9.9 w 4 l 14.46 bar 0 guard 0
    draw::rect metal3 45.5 2.2 49.5 $d1y1
    draw::via 2 3 45.7 2.37 49.3 2.57
    draw::device rppd R_P2 56.6 16.5 w 10 l 0.79 bar 0
    draw::via 2 3 51.75 17.0 61.45 17.27
    draw::rect metal2 49.3 17.185 51.2 17.475
    draw::rect metal2 50.9 15.68 51.2 17.475
    draw::rect metal2 50.9 15.68 51.8 16.05
    # R_P2's guard ring down to the vss bus beside R_P
    draw::rect metal1 50.3 15.05 51.1 15.4
    draw::rect metal1 50.3 0.4 50.7 15.4
    draw::rect metal1 50.3 0.4 51.3 1.0
    draw::rect metal2 50.3 0.4 51.3 0.7
    draw::rect metal3 50.3 0.4 51.3 0.7
    draw::via 1 4 50.35 0.45 51.25 0.65

    # C_T: two units stacked at the right, top plates d1, bottom plates vdd, their inner
    # edges on the joining strips
    draw::device cap_cmim C_T0 77.1 12.75 w 19.30 l 19.30
    draw::device cap_cmim C_T1 77.1 33.25 w 19.30 l 19.30
    draw::rect metal5 65.5 2.5 66.9 43.5
    draw::rect metal5 86.3 43.2 87.2 45.6
    draw::rect metal5 65.5 22.4 88.3 23.6
    draw::rect metal6 67.65 22.2 87.5 23.8
    # vdd strip on the left of the plates, with a TopMetal1 shield between C_IN1 (g1)
    # and C_T1 (d1)
    draw::rect metal5 62.62 0.2 65.5 45.8
    draw::via 5 6 63.22 15.42 64.28 45.18
    draw::rect metal6 62.9 15.1 64.6 45.5
    # d1 port: the top plates out to the right edge on TopMetal1, down to Metal5
    draw::rect metal6 86.5 2.0 91.0 21.0
    draw::rect metal5 88.9 2.0 91.0 21.0
    draw::via 5 6 88.9 2.32 90.68 20.68

    # C_IN: three units, bottom plates joined (gate), top plates joined (g1)
    draw::device cap_cmim C_IN0 15.505 34.905 w 29.81 l 29.81
    draw::device cap_cmim C_IN1 46.515 34.905 w 29.81 l 29.81
    draw::device cap_cmim C_IN2 15.505 65.915 w 29.81 l 29.81
    draw::rect metal5 30.41 19.4 31.61 50.41
    draw::rect metal5 0.0 49.81 31.01 51.01
    draw::rect metal6 30.21 20.2 31.81 49.61
    draw::rect metal6 0.8 49.61 30.21 51.21
    # g1 port: the top plates out to the left edge
    draw::rect metal6 0.0 22.0 0.8 48.0

    # bias filter: R_F under C_T (vg1 at the bottom edge), R_B1 under C_F
    draw::device rppd R_F 70.0 21.08 w 1 l 38.42 bar 0
    draw::rect metal3 68.43 0.0 70.43 1.85
    draw::via 2 3 69.62 1.49 70.38 1.77
    # R_F's ring to the vss bus
    draw::rect metal1 70.7 0.4 71.3 0.96
    draw::rect metal2 70.7 0.4 71.3 0.7
    draw::rect metal3 70.7 0.4 71.3 0.7
    draw::via 1 4 70.75 0.45 71.25 0.65
    # vfilt: R_F's top head up to an island between C_T1 and C_F1, then C_F's top plates
    draw::rect metal2 69.57 40.355 70.43 47.6
    draw::rect metal3 69.57 46.5 70.43 47.6
    draw::via 2 5 69.62 46.6 70.38 47.5
    draw::rect metal4 69.5 46.4 76.0 50.41
    draw::rect metal5 69.5 46.4 76.0 50.41
    draw::via 5 6 70.0 47.12 75.5 50.0
    draw::rect metal6 69.68 46.7 75.82 52.5

    # C_F: two units, bottom plates vss (from the trunk), top plates vfilt
    draw::device cap_cmim C_F0 45.12 64.52 w 25.82 l 25.82
    draw::device cap_cmim C_F1 72.13 64.52 w 25.82 l 25.82
    draw::rect metal5 58.02 51.01 59.22 78.03
    draw::rect metal6 57.83 51.81 59.42 77.23
    draw::via 4 5 82.1 52.0 84.9 54.9

    # R_B1 lying under C_F: gate head on the left into C_IN2's plate, vfilt head on the
    # right down to the island
    draw::device_turned rppd R_B1 52.58 53.0 90 w 1 l 38.42 bar 0
    draw::rect metal3 29.6 52.57 33.315 53.43
    draw::via 2 3 32.99 52.62 33.27 53.38
    draw::rect metal4 29.6 52.57 30.7 53.43
    draw::via 3 5 29.7 52.62 30.6 53.38
    draw::rect metal3 71.8 49.6 72.26 53.43
    draw::via 2 3 71.85 52.62 72.21 53.38
    draw::via 3 4 71.85 49.7 72.21 50.3
    # R_B1's ring up to C_F's bottom plates (vss)
    foreach x {40.0 60.0} {
        draw::rect metal1 $x 53.98 [expr {$x + 2.0}] 54.6
        draw::rect metal2 $x 54.0 [expr {$x + 2.0}] 54.6
        draw::rect metal3 $x 54.0 [expr {$x + 2.0}] 54.6
        draw::rect metal4 $x 54.0 [expr {$x + 2.0}] 54.6
        draw::via 1 5 [expr {$x + 0.1}] 54.05 [expr {$x + 1.9}] 54.55
    }

    # vdd trunk up the right edge and along the top edge
    draw::rect metal5 86.3 45.5 91.0 81.42
    draw::rect metal5 32.0 78.7 91.0 81.42
    draw::rect metal4 32.0 78.7 91.0 81.42
    draw::rect metal3 32.0 78.7 91.0 81.42
    draw::via 3 5 32.1 78.8 90.9 81.32

    stage1::low_gain

    # ports
    draw::pin g1 metal6 0.0 24.0 2.0 46.0
    draw::pin s1 metal5 0.0 2.0 2.0 17.0
    draw::pin d1 metal5 88.9 2.0 91.0 21.0
    draw::pin vg1 metal3 68.43 0.0 70.43 1.0
    draw::pin vdd metal3 32.0 78.7 91.0 81.42
    draw::pin vss metal3 $rx1 0.0 $rx2 0.85
    draw::pin lg metal3 165.0 64.6 166.0 66.6
}
