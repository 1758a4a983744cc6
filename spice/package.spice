* package: a bond wire on each supply pin, the die ground behind four down-bonds to the
* paddle (vss), Ls and the buffer's decoupling each returned to the paddle on their own, and a
* pad allowance at each RF pad
.subckt package rfin rfout iref t0 t1 t2 vdd vddb vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3

* die ground
Ldown_a vss down_a 0.2n
Rdown_a down_a die_vss 0.05
Ldown_b vss down_b 0.2n
Rdown_b down_b die_vss 0.05
Ldown_c vss down_c 0.2n
Rdown_c down_c die_vss 0.05
Ldown_d vss down_d 0.2n
Rdown_d down_d die_vss 0.05

* return of the buffer's decoupling, a down-bond of its own
Lreturn vss return 0.2n
Rreturn return pin_vssd 0.05

* pad and ESD, 150 fF each
Cpad_g1 g1 die_vss 150f
Cpad_s1 s1 die_vss 150f
Cpad_d1 d1 die_vss 150f
Cpad_rfout rfout die_vss 150f

xtop rfin rfout iref t0 t1 t2 pin_vdd pin_vddb die_vss pin_vssd vss g1 s1 d1 lna_top
.ends package

* the core alone with its coils, in the same package, for the core's own benches
.subckt package_core rfin iref t0 t1 t2 vdd vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3

Ldown_a vss down_a 0.2n
Rdown_a down_a die_vss 0.05
Ldown_b vss down_b 0.2n
Rdown_b down_b die_vss 0.05
Ldown_c vss down_c 0.2n
Rdown_c down_c die_vss 0.05
Ldown_d vss down_d 0.2n
Rdown_d down_d die_vss 0.05

Cpad_g1 g1 die_vss 150f
Cpad_s1 s1 die_vss 150f
Cpad_d1 d1 die_vss 150f

xlg rfin g1 coil l={lg_value}
xls s1 vss coil l={ls_value}
xld d1 pin_vdd coil l={ld_value}
xcore g1 s1 d1 o2 vbn iref t0 t1 t2 pin_vdd die_vss lna_core
.ends package_core

* the buffer alone with its decoupling, in the same package, for the buffer's own bench
.subckt package_buffer o2 vbn rfout vddb vss
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3
Ldown_a vss down_a 0.2n
Rdown_a down_a die_vss 0.05
Ldown_b vss down_b 0.2n
Rdown_b down_b die_vss 0.05
Ldown_c vss down_c 0.2n
Rdown_c down_c die_vss 0.05
Ldown_d vss down_d 0.2n
Rdown_d down_d die_vss 0.05
Lreturn vss return 0.2n
Rreturn return pin_vssd 0.05
Cpad_rfout rfout die_vss 150f
xbuffer o2 vbn rfout pin_vddb die_vss lna_buffer
xdecapb pin_vddb pin_vssd die_vss lna_decap_buffer
.ends package_buffer
