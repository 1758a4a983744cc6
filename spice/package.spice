* package: a bond wire on each supply pin, ground through down-bonds and the paddle
.subckt package rfin rfout iref t0 t1 t2 vdd vddb vss
Lbond_vdd vdd bond_vdd 1n
Rbond_vdd bond_vdd pin_vdd 0.3
Lbond_vddb vddb bond_vddb 1n
Rbond_vddb bond_vddb pin_vddb 0.3
xtop rfin rfout iref t0 t1 t2 pin_vdd pin_vddb vss lna_top
.ends package
