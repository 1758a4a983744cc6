# lna_startup: one row of devices under a bus of Metal4 tracks, one track a net.
# Every terminal rises on its own Metal3 strap to its net's track.

namespace eval startup {
    variable tracks {
        vss {5.0 7.0} vdd {7.5 9.5} iref {10.0 10.5} va {11.0 11.5} pg {12.0 12.5}
        sn {13.0 13.5} nl {14.0 14.5} z {15.0 15.5} y {16.0 16.5} en {17.0 17.5}
        enb {18.0 18.5}
    }
}

# Metal3 strap from (x, y) up to a net's track, with its via3
proc startup::strap {net x y} {
    variable tracks
    lassign [dict get $tracks $net] bottom top
    draw::rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    draw::via 3 4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}

# via2 on a terminal's Metal2, then the strap
proc startup::terminal {net x y1 y2} {
    draw::via 2 3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    startup::strap $net $x $y1
}

# Metal2 landing on a source/drain stripe, grown to the kit's least Metal2 area (and on
# 0.3 um fingers, Metal1 too) away from the gate bars; side is -1 for the left end
proc startup::pad {sx w l side} {
    if {$l < 1} {
        set half [expr {$w / 2.0 - 0.135}]
        return [list [expr {$sx - 0.1}] [expr {-$half + 0.02}] [expr {$sx + 0.1}] [expr {$half - 0.02}]]
    }
    if {$w >= 0.6} {
        draw::via 1 2 [expr {$sx - 0.15}] -0.23 [expr {$sx + 0.15}] 0.23
        return [list [expr {$sx - 0.15}] -0.24 [expr {$sx + 0.15}] 0.24]
    }
    if {$side < 0} {
        draw::rect metal1 [expr {$sx - 0.25}] -0.13 [expr {$sx + 0.1}] 0.13
        draw::via 1 2 [expr {$sx - 0.25}] -0.13 [expr {$sx + 0.1}] 0.13
        return [list [expr {$sx - 0.45}] -0.135 [expr {$sx + 0.1}] 0.135]
    }
    draw::rect metal1 [expr {$sx - 0.1}] -0.13 [expr {$sx + 0.25}] 0.13
    draw::via 1 2 [expr {$sx - 0.1}] -0.13 [expr {$sx + 0.25}] 0.13
    return [list [expr {$sx - 0.1}] -0.135 [expr {$sx + 0.45}] 0.135]
}

# MOS with its guard ring tied on the right; nets in drain gate source order.
# Drains rise from even stripes, sources from odd ones, gates from their pads.
proc startup::mos {kind name x w l nf drain gate source} {
    # long devices get their vias here, because the generator's Metal2 pads are under
    # the kit's least area and too close to its gate bars to be grown
    if {$l >= 1} {
        set box [draw::device $kind $name $x 0 w $w l $l nf $nf guard 1 \
                     viasrc 0 viadrn 0 viagate 0]
    } else {
        set box [draw::device $kind $name $x 0 w $w l $l nf $nf guard 1]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [draw::stripe $x $l $nf $i]
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set pad [startup::pad $sx $w $l [expr {$i == 0 ? -1 : 1}]]
        lassign $pad x1 y1 x2 y2
        draw::rect metal2 $x1 $y1 $x2 $y2
        draw::via 2 3 $x1 $y1 $x2 $y2
        startup::strap $net [expr {($x1 + $x2) / 2.0}] $y1
    }

    # gates: long gates take a via on a widened piece of the upper gate bar; short ones
    # leave by the lower pad to the left, clear of the drain and source straps
    set row [expr {$w / 2.0 + 0.22}]
    if {$l >= 1} {
        for {set i 0} {$i < $nf} {incr i} {
            set gx [draw::gate $x $l $nf $i]
            draw::via 1 2 [expr {$gx - 0.25}] [expr {$row - 0.105}] [expr {$gx + 0.25}] [expr {$row + 0.105}]
            draw::rect metal2 [expr {$gx - 0.25}] [expr {$row - 0.145}] [expr {$gx + 0.25}] [expr {$row + 0.145}]
            draw::via 2 3 [expr {$gx - 0.25}] [expr {$row - 0.145}] [expr {$gx + 0.25}] [expr {$row + 0.145}]
            startup::strap $gate $gx [expr {$row - 0.145}]
        }
    } else {
        draw::rect metal2 [expr {$x - 0.2}] [expr {$row - 0.145}] [expr {$x + 0.2}] [expr {$row + 0.255}]
        set left [expr {[lindex $box 0] - 0.9}]
        draw::rect metal2 $left [expr {-$row - 0.145}] [expr {$x + 0.1}] [expr {-$row + 0.145}]
        draw::rect metal2 $left [expr {-$row - 0.145}] [expr {$left + 0.4}] [expr {-$row + 0.255}]
        draw::via 2 3 $left [expr {-$row - 0.145}] [expr {$left + 0.4}] [expr {-$row + 0.255}]
        draw::rect metal3 $left [expr {-$row - 0.145}] [expr {$left + 0.4}] [expr {-$row + 0.255}]
        startup::strap $gate [expr {$left + 0.2}] [expr {-$row + 0.1}]
    }

    # guard ring to vss (NMOS) or vdd (PMOS)
    set ring [expr {[string match *pmos $kind] ? "vdd" : "vss"}]
    set edge [lindex $box 2]
    draw::rect metal1 [expr {$edge - 0.48}] -0.25 [expr {$edge + 0.9}] 0.25
    draw::via 1 3 [expr {$edge + 0.3}] -0.25 [expr {$edge + 0.9}] 0.25
    startup::strap $ring [expr {$edge + 0.6}] -0.25
    return [expr {$edge + 0.9}]
}

proc draw_lna_startup {} {
    variable startup::tracks

    # device row, left to right
    set x 3.0
    foreach {kind name w l nf drain gate source} {
        sg13_lv_pmos M_EP 1 0.13 1 enb en vdd
        sg13_lv_nmos M_EN 1 0.13 1 enb en vss
        sg13_lv_nmos M_OFF 2 0.13 1 iref enb vss
        sg13_lv_pmos M_SP 0.3 10 1 sn vss vdd
        sg13_lv_nmos M_SN 1 0.13 1 sn va vss
        sg13_lv_nmos M_SW 2 0.13 1 pg sn nl
        sg13_lv_pmos M_PU 4 0.13 1 pg y vdd
        sg13_lv_pmos M_YP 1 0.13 1 y z vdd
        sg13_lv_nmos M_YN 1 0.13 1 y z vss
        sg13_lv_pmos M_ZP 0.3 10 1 z vss vdd
        sg13_lv_nmos M_ZN 0.6 8 4 z iref vss
        sg13_lv_nmos M_SL 0.6 8 35 nl iref vss
    } {
        set half [expr {$nf * ($l + 0.38) / 2.0 + 1.5}]
        set centre [expr {$x + $half}]
        set x [expr {[startup::mos $kind $name $centre $w $l $nf $drain $gate $source] + 2.0}]
    }

    # tracks across the cell, ports at the right end
    foreach {net span} $startup::tracks {
        lassign $span bottom top
        draw::rect metal4 0 $bottom $x $top
        draw::pin $net metal4 [expr {$x - 1.0}] $bottom $x $top
    }
}
