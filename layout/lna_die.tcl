# lna_die: the core, the output buffer and the buffer's decoupling read back from their GDS,
# with the straps between them and the die's ports. Run from build/gds after the core step
# (LAYOUT_STEP die); LAYOUT_STEP lef writes the die's LEF abstract to LEF_FILE.

units microns
set layout_dir $env(LAYOUT_DIR)
source [file join $layout_dir common.tcl]

set pins [dict create]
set placed [dict create]

namespace eval die {
    # the core at the origin, its right edge at x = 200
    variable core_right 200.0
    variable bottom -6.0
    variable left -26.0
    variable top 413.1

    # gap between the core and the buffer column
    variable gap {200.0 220.0}
    # buffer origin: its vbn and o2 pins face the core's
    variable buffer {264.5 97.0}
    # the decoupling is mirrored, so its vdd pin is the one nearest the gap; its bounding box
    # has its lower left corner at (220, 192)
    variable decap_corner {220.0 192.0}

    # vddb in the gap on TopMetal1, and along the channel under the decoupling
    variable vddb {204.0 216.0}
    variable channel {182.0 190.0}
    # vss strap along the die's lower edge on Metal4
    variable vss_strap {4.0 12.0}
    variable vss_buffer {250.0 280.0}
    variable vss_right {355.0 365.0}
    # lg up the gap to the top edge
    variable lg {201.0 202.5}
}

# pin rectangle of a placed cell, without its layer
proc die::at {cell pin} {
    if {$cell eq "lna_decap_buffer"} {
        lassign [dict get $::pins $cell $pin] layer x1 y1 x2 y2
        lassign [dict get $::mirrored $cell] axis dy
        return [list [expr {$axis - $x2}] [expr {$y1 + $dy}] [expr {$axis - $x1}] [expr {$y2 + $dy}]]
    }
    return [lrange [draw::pin_at $cell $pin] 1 4]
}

# port on the die's edge: a metal piece and its label, 1 um deep from the edge
proc die::edge_pin {name layer edge x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    switch $edge {
        bottom { draw::pin $name $layer $x1 $y1 $x2 [expr {$y1 + 1.0}] }
        top    { draw::pin $name $layer $x1 [expr {$y2 - 1.0}] $x2 $y2 }
        left   { draw::pin $name $layer $x1 $y1 [expr {$x1 + 1.0}] $y2 }
        right  { draw::pin $name $layer [expr {$x2 - 1.0}] $y1 $x2 $y2 }
    }
}

# the decoupling placed flipped left to right with its bounding box's lower left at (x, y)
proc die::place_mirrored {cell name x y} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $::drawing
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select cell $name
    sideways
    move to ${x}um ${y}um
    select clear
    # a local x maps to axis - x
    dict set ::mirrored $cell [list [expr {$x + $x2}] [expr {$y - $y1}]]
}

proc draw_lna_die {} {
    lassign $die::gap gap1 gap2
    lassign $die::vddb vddb1 vddb2
    lassign $die::channel channel1 channel2
    lassign $die::vss_strap strap1 strap2
    set bottom $die::bottom

    # cells
    draw::place lna_core xcore 0 0
    draw::place lna_buffer xbuffer {*}$die::buffer
    die::place_mirrored lna_decap_buffer xdecapb {*}$die::decap_corner

    # o2 straight across the gap on Metal4, up to the buffer's Metal5 pin
    lassign [die::at lna_core o2] x1 y1 x2 y2
    lassign [die::at lna_buffer o2] bx1 by1 bx2 by2
    draw::rect metal4 $x1 $y1 $bx2 $y2
    draw::via 4 5 [expr {$bx1 + 0.2}] [expr {$y1 + 0.2}] [expr {$bx2 - 0.2}] [expr {$y2 - 0.2}]

    # vbn straight across on Metal3
    lassign [die::at lna_core vbn] x1 y1 x2 y2
    lassign [die::at lna_buffer vbn] bx1 by1 bx2 by2
    draw::rect metal3 $x1 $y1 $bx2 $y2

    # vddb: from the lower edge up the gap on TopMetal1, into the buffer's vdd pin, and along
    # the channel to the decoupling's vdd pin
    draw::rect metal6 $vddb1 $bottom $vddb2 $channel2
    lassign [die::at lna_buffer vdd] bx1 by1 bx2 by2
    draw::rect metal3 $vddb1 $by1 $bx2 $by2
    draw::via 3 6 [expr {$vddb1 + 0.5}] [expr {$by1 + 0.5}] [expr {$vddb2 - 0.5}] [expr {$by2 - 0.5}]
    lassign [die::at lna_decap_buffer vdd] dx1 dy1 dx2 dy2
    draw::rect metal6 $vddb1 $channel1 $dx2 $channel2
    draw::rect metal3 $dx1 $channel1 $dx2 $dy2
    draw::via 3 6 [expr {$dx1 + 0.5}] [expr {$channel1 + 0.5}] [expr {$dx2 - 0.5}] [expr {$channel2 - 0.5}]
    die::edge_pin vddb metal6 bottom $vddb1 $bottom $vddb2 [expr {$bottom + 1.0}]

    # vss: the buffer's plate and the decoupling's tie down to the lower edge on Metal3,
    # joined to the core's vss bus by a Metal4 strap along the edge
    lassign $die::vss_buffer x1 x2
    set plate [lindex [die::at lna_buffer vss] 3]
    draw::rect metal3 $x1 $bottom $x2 $plate
    draw::via 3 4 [expr {$x1 + 0.5}] [expr {$strap1 + 0.5}] [expr {$x2 - 0.5}] [expr {$strap2 - 0.5}]
    die::edge_pin vss metal3 bottom $x1 $bottom $x2 [expr {$bottom + 1.0}]

    lassign $die::vss_right x1 x2
    lassign [die::at lna_decap_buffer vss] tx1 ty1 tx2 ty2
    draw::rect metal3 $tx1 $channel1 $tx2 $ty2
    draw::rect metal3 $tx1 $channel1 $x2 [expr {$channel1 + 4.0}]
    draw::rect metal3 $x1 $bottom $x2 [expr {$channel1 + 4.0}]
    draw::via 3 4 [expr {$x1 + 0.5}] [expr {$strap1 + 0.5}] [expr {$x2 - 0.5}] [expr {$strap2 - 0.5}]
    die::edge_pin vss metal3 bottom $x1 $bottom $x2 [expr {$bottom + 1.0}]

    lassign [die::at lna_core vss] cx1 cy1 cx2 cy2
    draw::rect metal4 $cx1 $strap1 $x2 $strap2
    draw::via 4 5 [expr {$cx1 + 0.5}] [expr {$strap1 + 0.5}] [expr {$cx2 - 0.5}] [expr {$strap2 - 0.5}]

    # vssd: the decoupling's return, widened down into the channel at the right edge
    lassign [die::at lna_decap_buffer ret] rx1 ry1 rx2 ry2
    draw::rect metal3 $rx1 $channel1 $rx2 $ry2
    die::edge_pin vssd metal3 right $rx1 $channel1 $rx2 $ry2

    # rfout from the buffer's out pin to the right edge on Metal5
    lassign [die::at lna_buffer out] ox1 oy1 ox2 oy2
    set middle [expr {($oy1 + $oy2) / 2.0}]
    die::edge_pin rfout metal5 right $ox1 [expr {$middle - 2.5}] $rx2 [expr {$middle + 2.5}]

    # lg from the core's right edge up the gap to the top edge on Metal4
    lassign $die::lg lg1 lg2
    lassign [die::at lna_core lg] x1 y1 x2 y2
    draw::rect metal4 $x1 $y1 $lg2 $y2
    die::edge_pin lg metal4 top $lg1 $y1 $lg2 $die::top

    # d1 climbs to TopMetal2 over stage 1's d1 plate and runs down over the bias to the
    # lower edge, away from g1 and s1
    lassign [die::at lna_core d1] x1 y1 x2 y2
    set x1 [expr {$x2 - 4.0}]
    draw::via 6 7 [expr {$x1 + 0.5}] [expr {$y1 - 14.0}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    die::edge_pin d1 metal7 bottom $x1 $bottom $x2 $y2

    # g1 and s1 across the start-up to the left edge, 8 um wide to keep their capacitance to
    # the start-up's tracks low
    foreach pin {g1 s1} {
        lassign [draw::pin_at lna_core $pin] layer x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        die::edge_pin $pin $layer left $die::left [expr {$middle - 4.0}] $x2 [expr {$middle + 4.0}]
    }

    # the core's own pins on the lower edge
    foreach pin {iref t0 t1 t2 en vss vdd} {
        lassign [draw::pin_at lna_core $pin] layer x1 y1 x2 y2
        die::edge_pin $pin $layer bottom $x1 $y1 $x2 $y2
    }
}

gds readonly true
if {$env(LAYOUT_STEP) eq "lef"} {
    gds read lna_die.gds
    load lna_die
    lef write $env(LEF_FILE) -hide
} else {
    foreach cell {lna_core lna_buffer lna_decap_buffer} {
        gds read $cell.gds
    }
    source pins.tcl
    set mirrored [dict create]
    set drawing lna_die
    load lna_die -force
    draw_lna_die
    gds write lna_die.gds
}

quit -noprompt
