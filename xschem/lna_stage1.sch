v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=g1}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=s1}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=d1}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=vg1}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=C_IN
model=cap_cmim
w=51.64u
l=51.64u
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=g1}
C {lab_pin.sym} 120 -370 0 0 {name=l2 sig_type=std_logic lab=gate}
T {4 pF: DC block, small series reactance} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -400 0 0 {name=R_F
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 380 -430 0 0 {name=l3 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 380 -370 0 0 {name=l4 sig_type=std_logic lab=vfilt}
T {10 kohm: bias filter} 320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -400 0 0 {name=C_F
model=cap_cmim
w=36.51u
l=36.51u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 -430 0 0 {name=l5 sig_type=std_logic lab=vfilt}
C {lab_pin.sym} 640 -370 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2 pF: bias filter pole near 8 MHz} 580 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R_B1
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -430 0 0 {name=l7 sig_type=std_logic lab=vfilt}
C {lab_pin.sym} 900 -370 0 0 {name=l8 sig_type=std_logic lab=gate}
T {10 kohm: gate feed, large against the match} 840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -160 0 0 {name=M1
l=0.13u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -190 0 1 {name=l9 sig_type=std_logic lab=casc}
C {lab_pin.sym} 100 -160 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 140 -130 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 140 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {30 fingers: 7.5 mA at 0.2 V overdrive} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -160 0 0 {name=M2
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -190 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 360 -160 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -130 0 1 {name=l15 sig_type=std_logic lab=casc}
C {lab_pin.sym} 400 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {40 fingers: cascode room at ss_cold} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -160 0 0 {name=C_EX
model=cap_cmim
w=16.33u
l=16.33u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 -190 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 640 -130 0 0 {name=l18 sig_type=std_logic lab=s1}
T {0.4 pF: C_t near 0.6 pF, Q_in 1.1} 580 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -160 0 0 {name=C_T
model=cap_cmim
w=30.55u
l=30.55u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -190 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 900 -130 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1.4 pF: tunes Ld to the band} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 120 80 0 0 {name=R_P
w=4u
l=30.22u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 120 50 0 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 110 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {de-Qs the tank, stage 1 gain 2.0} 60 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 80 0 0 {name=Cwire1
value=20f
m=1
}
C {lab_pin.sym} 380 50 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 110 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire load estimate} 320 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 80 0 0 {name=Cwire2
value=30f
m=1
}
C {lab_pin.sym} 640 50 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 110 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load estimate} 580 130 0 0 0.2 0.2 {}
