# lna_decap_buffer: lna_decap's array and R_D, with the bottom plates on their own return pin
# ret and the substrate tie on vss

source [file join $::layout_dir lna_decap.tcl]

proc draw_lna_decap_buffer {} {
    draw_decap_cell 1
}
