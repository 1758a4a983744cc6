* lna_top: the die and its three coils
* Ls returns to the package ground at gls, and the buffer's decoupling at vssd, each apart
* from the die's ground; g1, s1 and d1 are pads too, for the package's allowance
.subckt lna_top rfin rfout iref t0 t1 t2 en lg vdd vddb vss vssd gls g1 s1 d1
xlg rfin g1 coil l={lg_value}
xls s1 gls coil l={ls_value}
xld d1 vdd coil l={ld_value}
xdie g1 s1 d1 rfout iref t0 t1 t2 en lg vdd vddb vss vssd lna_die
.ends lna_top
