* package: a bond wire on each supply pin, ground through down-bonds and the paddle
.subckt package rfin rfout iref t0 t1 t2 vdd vddb vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3
xtop rfin rfout iref t0 t1 t2 pin_vdd pin_vddb vss lna_top
.ends package

* the core alone with its coils, behind the same bond wire, for the core's own benches
.subckt package_core rfin iref t0 t1 t2 vdd vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3
xlg rfin g1 coil l={lg_value}
xls s1 vss coil l={ls_value}
xld d1 pin_vdd coil l={ld_value}
xcore g1 s1 d1 o2 vbn iref t0 t1 t2 pin_vdd vss lna_core
.ends package_core

* the buffer alone with its decoupling, behind the buffer's bond wire, the die ground behind
* two down-bonds and the output pad's allowance, for the buffer's own bench
.subckt package_buffer o2 vbn rfout vddb vss
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3
Ldown_a vss down_a 0.2n
Rdown_a down_a die_vss 0.05
Ldown_b vss down_b 0.2n
Rdown_b down_b die_vss 0.05
Cpad_rfout rfout die_vss 150f
xbuffer o2 vbn rfout pin_vddb die_vss lna_buffer
xdecapb pin_vddb die_vss lna_decap
.ends package_buffer
