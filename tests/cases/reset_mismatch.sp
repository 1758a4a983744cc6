Mismatch across alterparam and reset
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.param bias=0.55
Vdrain drain 0 0.6
Vgate gate 0 {bias}
XM1 drain gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM2 drain gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.control
set numdgt=10
op
echo "first_m1 = $&@n.xm1.nsg13_lv_nmos[ids]"
echo "first_m2 = $&@n.xm2.nsg13_lv_nmos[ids]"
alterparam bias=0.56
reset
alterparam bias=0.55
reset
op
echo "again_m1 = $&@n.xm1.nsg13_lv_nmos[ids]"
echo "again_m2 = $&@n.xm2.nsg13_lv_nmos[ids]"
.endc
.end
