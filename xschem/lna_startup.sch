v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=va}
C {opin.sym} -200 -520 0 0 {name=p3 lab=pg}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -560 0 0 {name=M_SN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -590 0 1 {name=l1 sig_type=std_logic lab=sn}
C {lab_pin.sym} 100 -560 0 0 {name=l2 sig_type=std_logic lab=va}
C {lab_pin.sym} 140 -530 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {trips near 0.3 V against M_SP} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -560 0 0 {name=M_SP
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -530 0 1 {name=l5 sig_type=std_logic lab=sn}
C {lab_pin.sym} 360 -560 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -590 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak pull-up, well below 1 uA} 320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -560 0 0 {name=M_SW
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -590 0 1 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -560 0 0 {name=l10 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 -530 0 1 {name=l11 sig_type=std_logic lab=nl}
C {lab_pin.sym} 660 -560 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -560 0 0 {name=M_SL
l=8u
w=21u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -590 0 1 {name=l13 sig_type=std_logic lab=nl}
C {lab_pin.sym} 880 -560 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 -530 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -560 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of I_REF limits the pull-down} 840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -560 0 0 {name=M_ZN
l=8u
w=2.1u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -590 0 1 {name=l17 sig_type=std_logic lab=z}
C {lab_pin.sym} 1140 -560 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1180 -530 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2 uA copy detects I_REF} 1100 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -340 0 0 {name=M_ZP
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 -310 0 1 {name=l21 sig_type=std_logic lab=z}
C {lab_pin.sym} 100 -340 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -340 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak pull-up, loses to M_ZN} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -340 0 0 {name=M_YP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -310 0 1 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 360 -340 0 0 {name=l26 sig_type=std_logic lab=z}
C {lab_pin.sym} 400 -370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -340 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -340 0 0 {name=M_YN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -370 0 1 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 -340 0 0 {name=l30 sig_type=std_logic lab=z}
C {lab_pin.sym} 660 -310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=M_PU
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -310 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 -340 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 -370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -340 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds the loop PMOS off without I_REF} 840 -290 0 0 0.2 0.2 {}
