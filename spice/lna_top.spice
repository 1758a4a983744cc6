* lna_top: core, buffer on its own supply pin, and the three coils
.subckt lna_top rfin rfout iref t0 t1 t2 vdd vddb vss
xlg rfin g1 coil l={lg_value}
xls s1 vss coil l={ls_value}
xld d1 vdd coil l={ld_value}
xcore g1 s1 d1 o2 vbn iref t0 t1 t2 vdd vss lna_core
xbuffer o2 vbn rfout vddb vss lna_buffer
xdecapb vddb vss lna_decap
.ends lna_top
