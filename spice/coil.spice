* lumped coil, Q = 10 at 2.44 GHz
.subckt coil p n l=1n
L1 p mid {l}
R1 mid n {2*3.14159265*2.44e9*l/10}
.ends coil

* coil values, frozen
.param lg_value=6.25n ls_value=0.6n ld_value=1.88n
