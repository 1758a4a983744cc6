# lna_decap: 6 x 6 MIM units of 30 um with merged plates, behind R_D. lna_decap_buffer draws
# the same cell with the bottom plates on a return pin of their own.

proc draw_lna_decap {} {
    draw_decap_cell 0
}

# separate_return 0: bottom plates and substrate tie on vss; 1: bottom plates on ret
proc draw_decap_cell {separate_return} {
    set pitch 32.2

    # unit array: bottom plates (vss) merged on Metal5, top plates (plate) on TopMetal1
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            draw::device cap_cmim C_D_${row}_${column} [expr {$column * $pitch}] [expr {$row * $pitch}] \
                w 30 l 30
        }
    }
    set far [expr {5 * $pitch}]
    for {set gap 0} {$gap < 5} {incr gap} {
        set middle [expr {($gap + 0.5) * $pitch}]
        draw::rect metal5 [expr {$middle - 0.6}] -15.6 [expr {$middle + 0.6}] [expr {$far + 15.6}]
        draw::rect metal5 -15.6 [expr {$middle - 0.6}] [expr {$far + 15.6}] [expr {$middle + 0.6}]
        draw::rect metal6 [expr {$middle - 1.4}] -14.8 [expr {$middle + 1.4}] [expr {$far + 14.8}]
        draw::rect metal6 -14.8 [expr {$middle - 1.4}] [expr {$far + 14.8}] [expr {$middle + 1.4}]
    }

    # R_D below the array, its upper head up to the top plates
    set rx [expr {2.5 * $pitch}]
    set ry -26.0
    draw::device rsil R_D $rx $ry w 10 l 1.5 bar 0 guard 0
    set head [expr {0.75 + 0.33}]
    draw::rect metal2 [expr {$rx - 4.9}] [expr {$ry + $head - 0.185}] [expr {$rx + 4.9}] [expr {$ry + $head + 0.185}]
    draw::rect metal2 [expr {$rx - 1.5}] [expr {$ry + $head - 0.185}] [expr {$rx + 1.5}] -19.0
    draw::via 2 6 [expr {$rx - 1.5}] -22.0 [expr {$rx + 1.5}] -19.0
    draw::rect metal6 [expr {$rx - 2.0}] -22.5 [expr {$rx + 2.0}] -14.0

    # lower head to vdd on Metal3
    draw::via 2 3 [expr {$rx - 4.9}] [expr {$ry - $head - 0.185}] [expr {$rx + 4.9}] [expr {$ry - $head + 0.185}]
    draw::rect metal3 [expr {$rx - 4.9}] [expr {$ry - 6.0}] [expr {$rx + 4.9}] [expr {$ry - $head + 0.185}]

    # bottom plates down to vss on Metal3
    draw::rect metal5 -15.6 -24.0 -5.0 -15.0
    draw::via 3 5 -15.0 -23.5 -5.6 -19.0
    draw::rect metal3 -15.6 -32.0 -5.0 -18.5

    # substrate tie beside R_D, which has no ring because its EXTBlock would sit too close
    # to the ring's pSD
    set tap [expr {$rx - 9.0}]
    draw::rect psubdiffcont [expr {$tap - 0.5}] [expr {$ry - 0.5}] [expr {$tap + 0.5}] [expr {$ry + 0.5}]
    draw::rect metal1 [expr {$tap - 2.5}] [expr {$ry - 0.5}] [expr {$tap + 0.5}] [expr {$ry + 0.5}]
    draw::via 1 3 [expr {$tap - 2.4}] [expr {$ry - 0.5}] [expr {$tap - 1.4}] [expr {$ry + 0.5}]
    draw::rect metal3 [expr {$tap - 2.5}] -32.0 [expr {$tap - 1.3}] [expr {$ry + 0.5}]
    if {!$separate_return} {
        draw::rect metal3 -15.6 -32.0 [expr {$tap - 1.3}] -30.0
    }

    # ports
    draw::pin vdd metal3 [expr {$rx - 4.9}] [expr {$ry - 6.0}] [expr {$rx + 4.9}] [expr {$ry - 4.0}]
    if {$separate_return} {
        draw::pin ret metal3 -15.6 -32.0 -5.0 -30.0
        draw::pin vss metal3 [expr {$tap - 2.5}] -32.0 [expr {$tap - 1.3}] -30.0
    } else {
        draw::pin vss metal3 -15.6 -32.0 -5.0 -30.0
    }
}
