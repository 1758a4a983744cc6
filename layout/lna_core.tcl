# lna_core: the four leaves and the decoupling, each drawn as its own cell, then placed
# in the core. Run from the folder that receives the GDS; LAYOUT_DIR names this folder,
# and LAYOUT_CELLS (optional) draws only the leaves it lists.

units microns
set layout_dir $env(LAYOUT_DIR)
source [file join $layout_dir common.tcl]

set leaves {lna_stage1 lna_stage2 lna_bias lna_startup lna_decap}
if {[info exists env(LAYOUT_CELLS)]} {
    set leaves $env(LAYOUT_CELLS)
}

# leaves
set pins [dict create]
set placed [dict create]
foreach cell $leaves {
    source [file join $layout_dir $cell.tcl]
    set drawing $cell
    load $cell -force
    draw_$cell
    gds write $cell.gds
}

# core, once every leaf is drawn
if {![info exists env(LAYOUT_CELLS)]} {
    source [file join $layout_dir lna_core_straps.tcl]
    set drawing lna_core
    load lna_core -force
    draw_lna_core
    gds write lna_core.gds
}

quit -noprompt
