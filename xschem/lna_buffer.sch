v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=o2}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=C_C3
model=cap_cmim
w=51.64u
l=51.64u
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=o2}
C {lab_pin.sym} 120 -370 0 0 {name=l2 sig_type=std_logic lab=gate}
T {4 pF: coupling, large against the follower} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -400 0 0 {name=R_B4
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 380 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -370 0 0 {name=l4 sig_type=std_logic lab=gate}
T {10 kohm: gate to VDD, light load on o2} 320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -400 0 0 {name=M4
l=0.13u
w=450u
ng=90
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 -370 0 1 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 660 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {90 fingers at L 0.13: 9 mA, half the gate load of L 0.26} 580 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M5
l=0.26u
w=450u
ng=90
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 1 {name=l9 sig_type=std_logic lab=source}
C {lab_pin.sym} 880 -400 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {90 fingers: 45x the 0.2 mA diode} 840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -160 0 0 {name=C_OUT
model=cap_cmim
w=63.25u
l=63.25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -190 0 0 {name=l13 sig_type=std_logic lab=source}
C {lab_pin.sym} 120 -130 0 0 {name=l14 sig_type=std_logic lab=out}
T {6 pF: DC block into 50 ohm} 60 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 -160 0 0 {name=Cwire1
value=30f
m=1
}
C {lab_pin.sym} 380 -190 0 0 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 380 -130 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire load estimate} 320 -110 0 0 0.2 0.2 {}
