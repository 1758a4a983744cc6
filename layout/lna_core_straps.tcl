# lna_core: bias at the origin, stage 1 and stage 2 above it, the start-up turned upright on
# the left, the decoupling on top, and two Metal5 supply buses on the right. Straps run in
# the gaps, and cross the start-up's Metal4 tracks on Metal5.

namespace eval core {
    variable vss_bus {182.0 187.0}
    variable vdd_bus {190.0 195.0}
    variable right 200.0
    variable bottom -6.0
}

# rectangle of a pin of a placed leaf, without its layer
proc core::at {cell pin} {
    return [lrange [draw::pin_at $cell $pin] 1 4]
}

# Metal2 pin at a rail's edge carried out of the cell by a given length and up to Metal4
proc core::lift {cell pin direction length} {
    lassign [core::at $cell $pin] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    if {$direction eq "up"} {
        set end [expr {$y2 + $length}]
        draw::rect metal2 [expr {$middle - 0.3}] $y1 [expr {$middle + 0.3}] $end
        draw::via 2 4 [expr {$middle - 0.4}] [expr {$end - 1.0}] [expr {$middle + 0.4}] $end
        return [list $middle [expr {$end - 0.5}]]
    }
    set end [expr {$y1 - $length}]
    draw::rect metal2 [expr {$middle - 0.3}] $end [expr {$middle + 0.3}] $y2
    draw::via 2 4 [expr {$middle - 0.4}] $end [expr {$middle + 0.4}] [expr {$end + 1.0}]
    return [list $middle [expr {$end + 0.5}]]
}

# a leaf's Metal3 supply pin carried right to its bus and dropped onto it
proc core::to_bus {cell pin bus} {
    lassign [core::at $cell $pin] x1 y1 x2 y2
    lassign $bus left right
    draw::rect metal3 $x2 $y1 $right $y2
    draw::via 3 5 [expr {$left + 0.5}] [expr {$y1 + 0.3}] [expr {$right - 0.5}] [expr {$y2 - 0.3}]
}

proc draw_lna_core {} {
    # leaves
    draw::place lna_bias xbias 0 0
    draw::place lna_stage1 xstage1 0 110
    draw::place lna_stage2 xstage2 108 122
    draw::place lna_startup xstartup -26 $core::bottom 1
    draw::place lna_decap xdecap 20 235

    lassign $core::vss_bus vss1 vss2
    lassign $core::vdd_bus vdd1 vdd2
    set right $core::right

    # supply buses on Metal5
    draw::rect metal5 $vss1 $core::bottom $vss2 206.0
    draw::rect metal5 $vdd1 $core::bottom $vdd2 206.0

    # bias rails and the stages' vdd to the buses
    core::to_bus lna_bias vss $core::vss_bus
    core::to_bus lna_bias vdd $core::vdd_bus
    core::to_bus lna_stage1 vdd $core::vdd_bus
    core::to_bus lna_stage2 vdd $core::vdd_bus

    # the bias rails across to the start-up's tracks
    foreach {net low high} {vss 101.0 103.2 vdd 0.3 2.7} {
        set track [lindex [core::at lna_startup $net] 0]
        draw::rect metal5 $track $low 2.0 $high
        draw::via 4 5 $track $low [expr {$track + 2.0}] $high
        draw::rect metal4 0.3 $low 2.0 $high
        draw::via 3 5 0.5 [expr {$low + 0.2}] 1.8 [expr {$high - 0.2}]
    }

    # stage 1 and stage 2 vss down to the bias's vss rail
    set rail [lindex [core::at lna_bias vss] 3]
    lassign [core::at lna_stage1 vss] x1 y1 x2 y2
    draw::rect metal3 [expr {$x1 + 1.0}] [expr {$rail - 1.0}] [expr {$x1 + 4.0}] $y2
    draw::rect metal3 [expr {$x2 - 4.0}] [expr {$rail - 1.0}] [expr {$x2 - 1.0}] $y2
    lassign [core::at lna_stage2 vss] x1 y1 x2 y2
    draw::rect metal3 $x1 [expr {$rail - 1.0}] $x2 $y2

    # decoupling: vdd down to stage 1's vdd rail, vss across on Metal4 to the vss bus
    set stage1_vdd [lindex [core::at lna_stage1 vdd] 3]
    lassign [core::at lna_decap vdd] x1 y1 x2 y2
    draw::rect metal3 $x1 [expr {$stage1_vdd - 1.0}] $x2 $y2
    lassign [core::at lna_decap vss] x1 y1 x2 y2
    draw::via 3 4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    draw::rect metal4 $x1 $y1 $vss2 $y2
    draw::via 4 5 [expr {$vss1 + 0.5}] [expr {$y1 + 0.3}] [expr {$vss2 - 0.5}] [expr {$y2 - 0.3}]

    # va: bias top to stage 1's vg1 and across to the start-up
    lassign [core::lift lna_bias va up 3.9] vax vay
    lassign [core::at lna_stage1 vg1] x1 y1 x2 y2
    set vgx [expr {($x1 + $x2) / 2.0}]
    draw::rect metal4 -3.0 [expr {$vay - 0.5}] [expr {$vgx + 0.5}] [expr {$vay + 0.5}]
    draw::via 3 4 [expr {$vgx - 0.43}] [expr {$vay - 0.5}] [expr {$vgx + 0.43}] [expr {$vay + 0.5}]
    draw::rect metal3 [expr {$vgx - 0.43}] [expr {$vay - 0.5}] [expr {$vgx + 0.43}] [expr {$y1 + 1.0}]
    set track [lindex [core::at lna_startup va] 0]
    draw::rect metal5 $track [expr {$vay - 0.5}] -2.2 [expr {$vay + 0.5}]
    draw::via 4 5 $track [expr {$vay - 0.5}] [expr {$track + 0.5}] [expr {$vay + 0.5}]
    draw::via 4 5 -3.0 [expr {$vay - 0.5}] -2.2 [expr {$vay + 0.5}]

    # vg2: bias top to stage 2's gate feed, below the va strap
    lassign [core::lift lna_bias vg2 up 1.6] gx gy
    lassign [core::at lna_stage2 vg2] x1 y1 x2 y2
    draw::rect metal4 [expr {$gx - 0.5}] [expr {$gy - 0.5}] [expr {$x2 + 0.1}] [expr {$gy + 0.5}]
    draw::rect metal4 [expr {$x1 - 0.1}] [expr {$gy - 0.5}] [expr {$x2 + 0.1}] $y2
    draw::via 2 4 $x1 $y1 $x2 $y2

    # pg and ota joined on the bias's left edge, across to the start-up's pg track
    lassign [core::at lna_bias pg] px1 py1 px2 py2
    lassign [core::at lna_bias ota] ox1 oy1 ox2 oy2
    draw::rect metal3 -3.8 $oy1 $px2 $py2
    draw::via 3 5 -3.8 $oy1 -3.0 $py2
    set track [lindex [core::at lna_startup pg] 0]
    draw::rect metal5 $track $oy1 -3.0 $py2
    draw::via 4 5 $track $oy1 [expr {$track + 0.5}] $py2

    # iref and the trim pins: down from the bias's lower edge to the core's lower edge, iref
    # also across to the start-up
    foreach pin {iref t0 t1 t2} {
        lassign [core::lift lna_bias $pin down 1.6] x y
        draw::via 4 5 [expr {$x - 0.4}] [expr {$y - 0.5}] [expr {$x + 0.4}] [expr {$y + 0.5}]
        draw::rect metal5 [expr {$x - 0.4}] $core::bottom [expr {$x + 0.4}] [expr {$y + 0.5}]
        draw::pin $pin metal5 [expr {$x - 0.4}] $core::bottom [expr {$x + 0.4}] [expr {$core::bottom + 1.0}]
        if {$pin eq "iref"} {
            set track [lindex [core::at lna_startup iref] 0]
            draw::rect metal5 $track -4.5 [expr {$x + 0.4}] -3.5
            draw::via 4 5 $track -4.5 [expr {$track + 0.5}] -3.5
        }
    }

    # en: the start-up's own track ends on the core's lower edge
    lassign [core::at lna_startup en] x1 y1 x2 y2
    draw::rect metal5 $x1 $core::bottom $x2 [expr {$core::bottom + 1.0}]
    draw::via 4 5 $x1 $core::bottom $x2 [expr {$core::bottom + 1.0}]
    draw::pin en metal5 $x1 $core::bottom $x2 [expr {$core::bottom + 1.0}]

    # d1 between the stages on Metal5
    lassign [core::at lna_stage1 d1] x1 y1 x2 y2
    lassign [core::at lna_stage2 d1] dx1 dy1 dx2 dy2
    draw::rect metal5 [expr {$x2 - 1.5}] [expr {$y2 - 2.0}] $dx2 $dy2
    draw::pin d1 metal5 [expr {$x2 - 1.5}] [expr {$y2 - 2.0}] $x2 $y2

    # o2 and vbn out to the right edge
    lassign [core::at lna_stage2 o2] x1 y1 x2 y2
    draw::via 3 4 $x1 $y1 $x2 $y2
    draw::rect metal4 $x1 $y1 $right $y2
    draw::pin o2 metal4 [expr {$right - 1.0}] $y1 $right $y2
    lassign [core::at lna_bias vbn] x1 y1 x2 y2
    draw::rect metal3 $x2 $y1 $right $y2
    draw::pin vbn metal3 [expr {$right - 1.0}] $y1 $right $y2

    # lg from stage 1 out to the right edge, across the buses on Metal4
    lassign [core::at lna_stage1 lg] x1 y1 x2 y2
    draw::via 3 4 $x1 $y1 $x2 $y2
    draw::rect metal4 $x1 $y1 $right $y2
    draw::pin lg metal4 [expr {$right - 1.0}] $y1 $right $y2

    # the rest of the core's ports, over the leaves' own pins
    foreach pin {g1 s1} {
        lassign [draw::pin_at lna_stage1 $pin] layer x1 y1 x2 y2
        draw::rect $layer $x1 $y1 $x2 $y2
        draw::pin $pin $layer $x1 $y1 $x2 $y2
    }
    draw::pin vss metal5 $vss1 $core::bottom $vss2 [expr {$core::bottom + 2.0}]
    draw::pin vdd metal5 $vdd1 $core::bottom $vdd2 [expr {$core::bottom + 2.0}]
}
