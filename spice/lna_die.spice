* lna_die: the drawn die, the core, the output buffer on its own supply pin and the buffer's
* decoupling. vssd is that decoupling's return, which meets vss only through its own bond in
* the package.
.subckt lna_die g1 s1 d1 rfout iref t0 t1 t2 en lg vdd vddb vss vssd
xcore g1 s1 d1 o2 vbn iref t0 t1 t2 en lg vdd vss lna_core
xbuffer o2 vbn rfout vddb vss lna_buffer
xdecapb vddb vssd vss lna_decap_buffer
.ends lna_die
