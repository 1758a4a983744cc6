v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=t0}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=t1}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=t2}
C {opin.sym} -200 -440 0 0 {name=p5 lab=va}
C {opin.sym} -200 -400 0 0 {name=p6 lab=vg2}
C {opin.sym} -200 -360 0 0 {name=p7 lab=vbn}
C {opin.sym} -200 -320 0 0 {name=p8 lab=ota}
C {ipin.sym} -200 -280 0 0 {name=p9 lab=pg}
C {iopin.sym} -200 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -560 0 0 {name=M_REF
l=8u
w=21u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -590 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 -560 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 -530 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {70 long fingers: 20 uA reference, unit of every copy} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -560 0 0 {name=M_D0
l=8u
w=14.7u
ng=49
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -590 0 1 {name=l5 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 360 -560 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 -530 0 1 {name=l7 sig_type=std_logic lab=s0}
C {lab_pin.sym} 400 -560 0 1 {name=l8 sig_type=std_logic lab=vss}
T {49 fingers: base leg 0.70 I_REF} 320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -560 0 0 {name=M_D1
l=8u
w=1.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -590 0 1 {name=l9 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 620 -560 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 -530 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 -560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6 fingers: LSB 0.086 I_REF} 580 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -560 0 0 {name=M_D2
l=8u
w=3.6u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -590 0 1 {name=l13 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 880 -560 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 -530 0 1 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 -560 0 1 {name=l16 sig_type=std_logic lab=vss}
T {12 fingers: 0.171 I_REF} 840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -560 0 0 {name=M_D3
l=8u
w=7.2u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -590 0 1 {name=l17 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1140 -560 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1180 -530 0 1 {name=l19 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1180 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {24 fingers: MSB 0.343 I_REF} 1100 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -560 0 0 {name=M_S0
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -590 0 1 {name=l21 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1400 -560 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
T {always on: matches the switched legs} 1360 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -340 0 0 {name=M_S1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -370 0 1 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} 100 -340 0 0 {name=l26 sig_type=std_logic lab=t0}
C {lab_pin.sym} 140 -310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -340 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switch width scaled to leg current} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -340 0 0 {name=M_S2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -370 0 1 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 360 -340 0 0 {name=l30 sig_type=std_logic lab=t1}
C {lab_pin.sym} 400 -310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -340 0 0 {name=M_S3
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -370 0 1 {name=l33 sig_type=std_logic lab=s3}
C {lab_pin.sym} 620 -340 0 0 {name=l34 sig_type=std_logic lab=t2}
C {lab_pin.sym} 660 -310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=M_TD
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -310 0 1 {name=l37 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 880 -340 0 0 {name=l38 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 920 -370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -340 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {turn-round mirror, 0.22 V headroom at ss} 840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -340 0 0 {name=M_TO
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -310 0 1 {name=l41 sig_type=std_logic lab=r}
C {lab_pin.sym} 1140 -340 0 0 {name=l42 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1180 -370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {I_T into node R} 1100 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -340 0 0 {name=M_PA
l=0.5u
w=288u
ng=72
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -310 0 1 {name=l45 sig_type=std_logic lab=va}
C {lab_pin.sym} 1400 -340 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1440 -370 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -340 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {72 fingers: V_od,p below 0.12 V at ss_cold} 1360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -120 0 0 {name=M_PB
l=0.5u
w=288u
ng=72
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 -90 0 1 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 100 -120 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 140 -150 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matched to M_PA} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -120 0 0 {name=M_PC
l=0.5u
w=224u
ng=56
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -90 0 1 {name=l53 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 360 -120 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 -150 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -120 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {56/72 of I_L: 1.56x M_A density in M_C} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=M_PN
l=0.5u
w=112u
ng=28
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -90 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -120 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 -150 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -120 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {28/72 of I_L: about 0.2 mA} 580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=M_A
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -150 0 1 {name=l61 sig_type=std_logic lab=va}
C {lab_pin.sym} 880 -120 0 0 {name=l62 sig_type=std_logic lab=va}
C {lab_pin.sym} 920 -90 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {two fingers of M1} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -120 0 0 {name=M_B
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -150 0 1 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 -120 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 -90 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -120 0 1 {name=l68 sig_type=std_logic lab=vss}
T {eight fingers of M1, quarter density} 1100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -120 0 0 {name=M_C
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -150 0 1 {name=l69 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1400 -120 0 0 {name=l70 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1440 -90 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -120 0 1 {name=l72 sig_type=std_logic lab=vss}
T {one finger of M3} 1360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=M_N
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 70 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 100 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 140 130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {two fingers of M5} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 100 0 0 {name=R_ODP
w=1u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 380 70 0 0 {name=l77 sig_type=std_logic lab=r}
C {lab_pin.sym} 380 130 0 0 {name=l78 sig_type=std_logic lab=rx}
T {R_OD, rppd part: code 3.4 gives 7.5 mA at tt} 320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 100 0 0 {name=R_ODS
w=0.5u
l=140u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 70 0 0 {name=l79 sig_type=std_logic lab=rx}
C {lab_pin.sym} 640 130 0 0 {name=l80 sig_type=std_logic lab=nb}
T {R_OD, rsil part: flat V_od over temperature} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M_T
l=8u
w=2.1u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 100 0 0 {name=l82 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2 uA tail} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=M_IA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 70 0 1 {name=l85 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1140 100 0 0 {name=l86 sig_type=std_logic lab=va}
C {lab_pin.sym} 1180 130 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {weak inversion, input range to 0.85 V at 1.08 V} 1100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=M_IR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 70 0 1 {name=l89 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1400 100 0 0 {name=l90 sig_type=std_logic lab=r}
C {lab_pin.sym} 1440 130 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1440 100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 320 0 0 {name=M_L1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 350 0 1 {name=l93 sig_type=std_logic lab=d1}
C {lab_pin.sym} 100 320 0 0 {name=l94 sig_type=std_logic lab=d1}
C {lab_pin.sym} 140 290 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 320 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {wide load keeps the pair in saturation} 60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 320 0 0 {name=M_L2
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 350 0 1 {name=l97 sig_type=std_logic lab=o1}
C {lab_pin.sym} 360 320 0 0 {name=l98 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 290 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 320 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=M_O
l=1u
w=160u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 350 0 1 {name=l101 sig_type=std_logic lab=ota}
C {lab_pin.sym} 620 320 0 0 {name=l102 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 290 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 320 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {20x M_L1 at 20x current: no systematic offset} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M_K
l=8u
w=21u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 290 0 1 {name=l105 sig_type=std_logic lab=ota}
C {lab_pin.sym} 880 320 0 0 {name=l106 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 350 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l108 sig_type=std_logic lab=vss}
T {20 uA output sink} 840 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 320 0 0 {name=C_C
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 290 0 0 {name=l109 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1160 350 0 0 {name=l110 sig_type=std_logic lab=nz}
T {1.35 pF Miller} 1100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 320 0 0 {name=R_Z
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 290 0 0 {name=l111 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1420 350 0 0 {name=l112 sig_type=std_logic lab=ota}
T {zero resistor} 1360 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 540 0 0 {name=Cwire1
value=30f
m=1
}
C {lab_pin.sym} 120 510 0 0 {name=l113 sig_type=std_logic lab=va}
C {lab_pin.sym} 120 570 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load estimate} 60 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 540 0 0 {name=Cwire2
value=30f
m=1
}
C {lab_pin.sym} 380 510 0 0 {name=l115 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 380 570 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load estimate} 320 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 540 0 0 {name=Cwire3
value=50f
m=1
}
C {lab_pin.sym} 640 510 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 570 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load estimate} 580 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 540 0 0 {name=Cwire4
value=30f
m=1
}
C {lab_pin.sym} 900 510 0 0 {name=l119 sig_type=std_logic lab=pg}
C {lab_pin.sym} 900 570 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load estimate} 840 590 0 0 0.2 0.2 {}
