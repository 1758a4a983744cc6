# lna_core: the four leaves and the decoupling, each drawn as its own cell, then placed
# in the core. Run from the folder that receives the GDS; LAYOUT_DIR names this folder.
# LAYOUT_STEP is "leaves" (draw every leaf and the buffer, or those in LAYOUT_CELLS) or "core".
# The die (lna_die.tcl) is a third step.

units microns
set layout_dir $env(LAYOUT_DIR)
source [file join $layout_dir common.tcl]

set leaves {lna_stage1 lna_stage2 lna_bias lna_startup lna_decap}
# the buffer and its decoupling are drawn with the leaves but are not placed in the core
set drawn [concat $leaves lna_buffer lna_decap_buffer]
set pins [dict create]
set placed [dict create]

if {$env(LAYOUT_STEP) eq "leaves"} {
    if {[info exists env(LAYOUT_CELLS)]} {
        set drawn $env(LAYOUT_CELLS)
    }
    foreach cell $drawn {
        source [file join $layout_dir $cell.tcl]
        set drawing $cell
        load $cell -force
        draw_$cell
        gds write $cell.gds
    }
    set handle [open pins.tcl w]
    puts $handle [list set pins $pins]
    close $handle
} else {
    # The core places the leaves as read back from their GDS, unchanged, because Magic
    # drops pSD from an rppd body and EXTBlock from an rsil when it writes them again
    # lower in a hierarchy.
    gds readonly true
    foreach cell $leaves {
        gds read $cell.gds
    }
    source pins.tcl
    source [file join $layout_dir lna_core_straps.tcl]
    set drawing lna_core
    load lna_core -force
    draw_lna_core
    gds write lna_core.gds

    # pins.tcl again, now with the core's own pins for the die's straps
    set handle [open pins.tcl w]
    puts $handle [list set pins $pins]
    close $handle
}

quit -noprompt
