* lna_stage1 with M1 split into two devices, which the vod bench must refuse
.subckt lna_stage1 g1 s1 d1 vg1 vdd vss
XM1 casc gate s1 vss sg13_lv_nmos w=75u l=0.13u ng=15
XM9 s1 gate casc vss sg13_lv_nmos w=75u l=0.13u ng=15
.ends
