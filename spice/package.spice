* package: a bond wire on each supply pin, the die ground behind four down-bonds to the
* paddle (vss), Ls and the buffer's decoupling each returned to the paddle on their own, and a
* pad allowance at each RF pad
.subckt package rfin rfout iref t0 t1 t2 en lg vdd vddb vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3

* die ground
xdown vss die_vss down_bonds

* return of the buffer's decoupling, a down-bond of its own
Lreturn vss return 0.2n
Rreturn return pin_vssd 0.05

* pad and ESD, 150 fF each
Cpad_g1 g1 die_vss 150f
Cpad_s1 s1 die_vss 150f
Cpad_d1 d1 die_vss 150f
Cpad_rfout rfout die_vss 150f

xtop rfin rfout iref t0 t1 t2 en lg pin_vdd pin_vddb die_vss pin_vssd vss g1 s1 d1 lna_top
.ends package

* the core alone with its coils, in the same package, for the core's own benches
.subckt package_core rfin iref t0 t1 t2 en lg vdd vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3

xdown vss die_vss down_bonds

Cpad_g1 g1 die_vss 150f
Cpad_s1 s1 die_vss 150f
Cpad_d1 d1 die_vss 150f

xlg rfin g1 coil l={lg_value}
xls s1 vss coil l={ls_value}
xld d1 pin_vdd coil l={ld_value}
xcore g1 s1 d1 o2 vbn iref t0 t1 t2 en lg pin_vdd die_vss lna_core
.ends package_core

* the buffer alone with its decoupling, in the same package, for the buffer's own bench
.subckt package_buffer o2 vbn rfout vddb vss
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3
xdown vss die_vss down_bonds
Lreturn vss return 0.2n
Rreturn return pin_vssd 0.05
Cpad_rfout rfout die_vss 150f
xbuffer o2 vbn rfout pin_vddb die_vss lna_buffer
xdecapb pin_vddb pin_vssd die_vss lna_decap_buffer
.ends package_buffer

* the die ground's four down-bonds to the paddle, 0.2 nH and 0.05 ohm each
.subckt down_bonds paddle die
Ldown_a paddle down_a 0.2n
Rdown_a down_a die 0.05
Ldown_b paddle down_b 0.2n
Rdown_b down_b die 0.05
Ldown_c paddle down_c 0.2n
Rdown_c down_c die 0.05
Ldown_d paddle down_d 0.2n
Rdown_d down_d die 0.05
.ends down_bonds
