* lna_stage1 as an extraction names it, with a stage 2 that also has a net called gate
.subckt lna_stage1 g1 s1 d1 vg1 vdd vss
XM0 d1 vdd casc vss sg13_lv_nmos w=0.0002 l=0.13u ng=40
XM7 s1 gate casc vss sg13_lv_nmos w=0.00015 l=0.13u ng=30
XM2 vss vss vss vss sg13_lv_nmos w=1e-05 l=0.13u ng=2
X5 g1 gate cap_cmim l=29.81u w=29.81u
.ends
.subckt lna_stage2 d1 vg2 o2 vdd vss
XM3 o2 gate vss vss sg13_lv_nmos w=120u l=0.13u ng=24
.ends
