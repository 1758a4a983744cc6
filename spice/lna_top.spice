* lna_top: core, buffer on its own supply pin, and the three coils
* Ls returns to the package ground at gls, and the buffer's decoupling at vssd, each apart
* from the die's ground; g1, s1 and d1 are pads too, for the package's allowance
.subckt lna_top rfin rfout iref t0 t1 t2 en lg vdd vddb vss vssd gls g1 s1 d1
xlg rfin g1 coil l={lg_value}
xls s1 gls coil l={ls_value}
xld d1 vdd coil l={ld_value}
xcore g1 s1 d1 o2 vbn iref t0 t1 t2 en lg vdd vss lna_core
xbuffer o2 vbn rfout vddb vss lna_buffer
xdecapb vddb vssd vss lna_decap_buffer
.ends lna_top
