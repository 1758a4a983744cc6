v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=d1}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=vg2}
C {opin.sym} -200 -320 0 0 {name=p3 lab=o2}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=C_C2
model=cap_cmim
w=44.72u
l=44.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 -370 0 0 {name=l2 sig_type=std_logic lab=gate}
T {3 pF: coupling, large against Cgs3} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -400 0 0 {name=R_B2
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 380 -430 0 0 {name=l3 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 380 -370 0 0 {name=l4 sig_type=std_logic lab=gate}
T {10 kohm: gate feed, light load on the tank} 320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -400 0 0 {name=M3
l=0.13u
w=95u
ng=19
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -430 0 1 {name=l5 sig_type=std_logic lab=o2}
C {lab_pin.sym} 620 -400 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 -370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {19 fingers: 7.5 mA at 0.25 V overdrive} 580 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -400 0 0 {name=R_L2
w=4u
l=33.08u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -370 0 0 {name=l10 sig_type=std_logic lab=o2}
T {stage 2 gain 2.3, keeps o2 room at ss_hot} 840 -350 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 -160 0 0 {name=Cwire1
value=20f
m=1
}
C {lab_pin.sym} 120 -190 0 0 {name=l11 sig_type=std_logic lab=o2}
C {lab_pin.sym} 120 -130 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wire load estimate} 60 -110 0 0 0.2 0.2 {}
