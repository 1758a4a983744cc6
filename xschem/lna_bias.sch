v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {35 units of 0.6/8 um: 20 uA reference,
the unit of every copy} 60 -250 0 0 0.2 0.2 {}
T {24 units: base leg,
0.686 I_REF} 450 -290 0 0 0.2 0.2 {}
T {3 units: LSB,
0.086 I_REF} 670 -290 0 0 0.2 0.2 {}
T {6 units: 0.171 I_REF} 890 -290 0 0 0.2 0.2 {}
T {12 units: MSB,
0.343 I_REF} 1110 -290 0 0 0.2 0.2 {}
T {always on, matches
the switched legs} 450 -130 0 0 0.2 0.2 {}
T {width scaled to
the leg current} 670 -130 0 0 0.2 0.2 {}
T {turn-round mirror,
0.22 V headroom at ss} 1040 -640 0 0 0.2 0.2 {}
T {I_T into node r} 1440 -790 0 0 0.2 0.2 {}
T {R_OD, rppd part: code 3.4
gives 7.5 mA at tt} 1540 -620 0 0 0.2 0.2 {}
T {R_OD, rsil part: flat
V_od over temperature} 1540 -500 0 0 0.2 0.2 {}
T {matched to M_PA} 1870 -655 0 0 0.2 0.2 {}
T {36 fingers of 8 um:
V_od,p below 0.12 V
at ss_cold} 2110 -655 0 0 0.2 0.2 {}
T {18/36 of I_L:
M_C at M_A density} 2350 -655 0 0 0.2 0.2 {}
T {14/36 of I_L:
about 0.2 mA} 2590 -655 0 0 0.2 0.2 {}
T {eight fingers of M1,
quarter density} 1870 -300 0 0 0.2 0.2 {}
T {two fingers of M1} 2110 -300 0 0 0.2 0.2 {}
T {one finger of M3} 2350 -300 0 0 0.2 0.2 {}
T {two fingers of M5} 2590 -300 0 0 0.2 0.2 {}
T {wide load keeps
the pair in saturation} 1560 -50 0 0 0.2 0.2 {}
T {input pair in weak inversion:
input range to 0.85 V at 1.08 V} 1500 150 0 0 0.2 0.2 {}
T {4 units: 2.3 uA tail} 1970 305 0 0 0.2 0.2 {}
T {20x M_L1 at 20x current:
no systematic offset} 2540 -60 0 0 0.2 0.2 {}
T {35 units: 20 uA output sink} 2480 345 0 0 0.2 0.2 {}
T {1.35 pF Miller} 2330 80 0 0 0.2 0.2 {}
T {zero resistor} 2350 180 0 0 0.2 0.2 {}
N 0 -800 1240 -800 {lab=vdd}
N 1240 -800 1420 -800 {lab=vdd}
N 0 -860 1800 -860 {lab=pg}
N 1800 -860 2040 -860 {lab=pg}
N 2040 -860 2280 -860 {lab=pg}
N 2280 -860 2520 -860 {lab=pg}
N 0 -420 180 -420 {lab=iref}
N 180 -420 180 -370 {lab=iref}
N 180 -420 240 -420 {lab=iref}
N 240 -420 240 -340 {lab=iref}
N 240 -340 220 -340 {lab=iref}
N 180 -340 180 -310 {lab=vss}
N 180 -310 180 -270 {lab=vss}
N 240 -420 380 -420 {lab=iref}
N 380 -420 600 -420 {lab=iref}
N 600 -420 820 -420 {lab=iref}
N 820 -420 1040 -420 {lab=iref}
N 380 -420 380 -340 {lab=iref}
N 380 -340 400 -340 {lab=iref}
N 600 -420 600 -340 {lab=iref}
N 600 -340 620 -340 {lab=iref}
N 820 -420 820 -340 {lab=iref}
N 820 -340 840 -340 {lab=iref}
N 1040 -420 1040 -340 {lab=iref}
N 1040 -340 1060 -340 {lab=iref}
N 440 -370 440 -470 {lab=nsum}
N 660 -370 660 -470 {lab=nsum}
N 880 -370 880 -470 {lab=nsum}
N 1100 -370 1100 -470 {lab=nsum}
N 440 -470 660 -470 {lab=nsum}
N 660 -470 880 -470 {lab=nsum}
N 880 -470 1100 -470 {lab=nsum}
N 1100 -470 1240 -470 {lab=nsum}
N 440 -340 520 -340 {lab=vss}
N 660 -340 740 -340 {lab=vss}
N 880 -340 960 -340 {lab=vss}
N 1100 -340 1180 -340 {lab=vss}
N 440 -310 440 -210 {lab=s0}
N 660 -310 660 -210 {lab=s1}
N 880 -310 880 -210 {lab=s2}
N 1100 -310 1100 -210 {lab=s3}
N 440 -180 440 -150 {lab=vss}
N 440 -150 440 -110 {lab=vss}
N 660 -180 660 -150 {lab=vss}
N 660 -150 660 -110 {lab=vss}
N 880 -180 880 -150 {lab=vss}
N 880 -150 880 -110 {lab=vss}
N 1100 -180 1100 -150 {lab=vss}
N 1100 -150 1100 -110 {lab=vss}
N 0 -60 600 -60 {lab=t0}
N 600 -60 600 -180 {lab=t0}
N 600 -180 620 -180 {lab=t0}
N 0 -30 820 -30 {lab=t1}
N 820 -30 820 -180 {lab=t1}
N 820 -180 840 -180 {lab=t1}
N 0 0 1040 0 {lab=t2}
N 1040 0 1040 -180 {lab=t2}
N 1040 -180 1060 -180 {lab=t2}
N 1240 -700 1240 -730 {lab=vdd}
N 1240 -730 1240 -800 {lab=vdd}
N 1420 -700 1420 -730 {lab=vdd}
N 1420 -730 1420 -800 {lab=vdd}
N 1240 -470 1240 -620 {lab=nsum}
N 1240 -620 1240 -670 {lab=nsum}
N 1240 -620 1320 -620 {lab=nsum}
N 1320 -620 1320 -700 {lab=nsum}
N 1280 -700 1320 -700 {lab=nsum}
N 1320 -700 1380 -700 {lab=nsum}
N 1420 -670 1420 -640 {lab=r}
N 1420 -640 1420 -620 {lab=r}
N 1420 -640 1360 -640 {lab=r}
N 1360 -640 1360 120 {lab=r}
N 1360 120 1780 120 {lab=r}
N 1420 -560 1420 -500 {lab=rx}
N 1420 -440 1420 -420 {lab=nb}
N 1420 -420 1800 -420 {lab=nb}
N 1800 -860 1800 -700 {lab=pg}
N 1800 -700 1820 -700 {lab=pg}
N 2040 -860 2040 -700 {lab=pg}
N 2040 -700 2060 -700 {lab=pg}
N 2280 -860 2280 -700 {lab=pg}
N 2280 -700 2300 -700 {lab=pg}
N 2520 -860 2520 -700 {lab=pg}
N 2520 -700 2540 -700 {lab=pg}
N 1860 -700 1860 -730 {lab=vdd}
N 1860 -730 1860 -770 {lab=vdd}
N 2100 -700 2100 -730 {lab=vdd}
N 2100 -730 2100 -770 {lab=vdd}
N 2340 -700 2340 -730 {lab=vdd}
N 2340 -730 2340 -770 {lab=vdd}
N 2580 -700 2580 -730 {lab=vdd}
N 2580 -730 2580 -770 {lab=vdd}
N 1860 -670 1860 -420 {lab=nb}
N 1860 -420 1860 -370 {lab=nb}
N 1800 -420 1860 -420 {lab=nb}
N 1800 -420 1800 -340 {lab=nb}
N 1800 -340 1820 -340 {lab=nb}
N 2100 -670 2100 -420 {lab=va}
N 2100 -420 2100 -370 {lab=va}
N 2040 -420 2100 -420 {lab=va}
N 2040 -420 2040 -340 {lab=va}
N 2040 -340 2060 -340 {lab=va}
N 2040 -340 2040 -160 {lab=va}
N 2040 -160 2760 -160 {lab=va}
N 2340 -670 2340 -420 {lab=vg2}
N 2340 -420 2340 -370 {lab=vg2}
N 2280 -420 2340 -420 {lab=vg2}
N 2280 -420 2280 -340 {lab=vg2}
N 2280 -340 2300 -340 {lab=vg2}
N 2280 -340 2280 -190 {lab=vg2}
N 2280 -190 2760 -190 {lab=vg2}
N 2580 -670 2580 -420 {lab=vbn}
N 2580 -420 2580 -370 {lab=vbn}
N 2520 -420 2580 -420 {lab=vbn}
N 2520 -420 2520 -340 {lab=vbn}
N 2520 -340 2540 -340 {lab=vbn}
N 2520 -340 2520 -220 {lab=vbn}
N 2520 -220 2760 -220 {lab=vbn}
N 1860 -340 1860 -310 {lab=vss}
N 1860 -310 1860 -270 {lab=vss}
N 2100 -340 2100 -310 {lab=vss}
N 2100 -310 2100 -270 {lab=vss}
N 2340 -340 2340 -310 {lab=vss}
N 2340 -310 2340 -270 {lab=vss}
N 2580 -340 2580 -310 {lab=vss}
N 2580 -310 2580 -270 {lab=vss}
N 1760 -100 1820 -100 {lab=vdd}
N 1820 -100 2080 -100 {lab=vdd}
N 2080 -100 2460 -100 {lab=vdd}
N 1820 -40 1820 -70 {lab=vdd}
N 1820 -70 1820 -100 {lab=vdd}
N 2080 -40 2080 -70 {lab=vdd}
N 2080 -70 2080 -100 {lab=vdd}
N 2460 -40 2460 -70 {lab=vdd}
N 2460 -70 2460 -100 {lab=vdd}
N 1860 -40 1900 -40 {lab=d1}
N 1900 -40 2040 -40 {lab=d1}
N 1820 -10 1820 20 {lab=d1}
N 1820 20 1820 90 {lab=d1}
N 1820 20 1900 20 {lab=d1}
N 1900 20 1900 -40 {lab=d1}
N 2080 -10 2080 20 {lab=o1}
N 2080 20 2080 90 {lab=o1}
N 2080 20 2240 20 {lab=o1}
N 2240 20 2380 20 {lab=o1}
N 2380 20 2380 -40 {lab=o1}
N 2380 -40 2420 -40 {lab=o1}
N 2240 20 2240 60 {lab=o1}
N 2240 120 2240 160 {lab=nz}
N 2240 220 2240 240 {lab=ota}
N 2240 240 2460 240 {lab=ota}
N 2460 -10 2460 60 {lab=ota}
N 2460 60 2460 240 {lab=ota}
N 2460 240 2460 260 {lab=ota}
N 2460 60 2760 60 {lab=ota}
N 1820 120 1950 120 {lab=vss}
N 1950 120 2080 120 {lab=vss}
N 1950 120 1950 70 {lab=vss}
N 1820 150 1820 180 {lab=tail}
N 1820 180 1950 180 {lab=tail}
N 1950 180 2080 180 {lab=tail}
N 2080 180 2080 150 {lab=tail}
N 1950 180 1950 220 {lab=tail}
N 1950 250 1950 280 {lab=vss}
N 1950 280 1950 400 {lab=vss}
N 2460 290 2460 320 {lab=vss}
N 2460 320 2460 400 {lab=vss}
N 0 400 1950 400 {lab=vss}
N 1950 400 2460 400 {lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=iref}
C {ipin.sym} 0 -60 0 0 {name=p2 lab=t0}
C {ipin.sym} 0 -30 0 0 {name=p3 lab=t1}
C {ipin.sym} 0 0 0 0 {name=p4 lab=t2}
C {opin.sym} 2760 -160 0 0 {name=p5 lab=va}
C {opin.sym} 2760 -190 0 0 {name=p6 lab=vg2}
C {opin.sym} 2760 -220 0 0 {name=p7 lab=vbn}
C {opin.sym} 2760 60 0 0 {name=p8 lab=ota}
C {ipin.sym} 0 -860 0 0 {name=p9 lab=pg}
C {iopin.sym} 0 -800 0 1 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 1 {name=M_REF
l=8u
w=21u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -340 0 0 {name=M_D0
l=8u
w=14.4u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -340 0 0 {name=M_D1
l=8u
w=1.8u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -340 0 0 {name=M_D2
l=8u
w=3.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -340 0 0 {name=M_D3
l=8u
w=7.2u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=M_S0
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=M_S1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=M_S2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -180 0 0 {name=M_S3
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -700 0 1 {name=M_TD
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=M_TO
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -700 0 0 {name=M_PA
l=0.5u
w=288u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -700 0 0 {name=M_PB
l=0.5u
w=288u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -700 0 0 {name=M_PC
l=0.5u
w=144u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -700 0 0 {name=M_PN
l=0.5u
w=112u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -340 0 0 {name=M_A
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -340 0 0 {name=M_B
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -340 0 0 {name=M_C
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -340 0 0 {name=M_N
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1420 -590 0 0 {name=R_ODP
w=1u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 1420 -470 0 0 {name=R_ODS
w=0.5u
l=140u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 250 0 0 {name=M_T
l=8u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 1 {name=M_IA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M_IR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -40 0 1 {name=M_L1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -40 0 0 {name=M_L2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -40 0 0 {name=M_O
l=1u
w=160u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 290 0 0 {name=M_K
l=8u
w=21u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2240 90 0 0 {name=C_C
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2240 190 0 0 {name=R_Z
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -270 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -340 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -340 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -340 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -340 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -180 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -110 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -110 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -110 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -110 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -770 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -770 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 -770 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -770 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -270 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 -270 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -270 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -100 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1950 70 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 120 0 1 {name=l21 sig_type=std_logic lab=va}
C {lab_pin.sym} 1910 250 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 290 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_wire.sym} 1170 -470 0 0 {name=l24 lab=nsum}
C {lab_wire.sym} 1420 -530 0 0 {name=l25 lab=rx}
C {lab_wire.sym} 1740 -420 0 0 {name=l26 lab=nb}
C {lab_wire.sym} 1400 -640 0 0 {name=l27 lab=r}
C {lab_wire.sym} 440 -260 0 0 {name=l28 lab=s0}
C {lab_wire.sym} 660 -260 0 0 {name=l29 lab=s1}
C {lab_wire.sym} 880 -260 0 0 {name=l30 lab=s2}
C {lab_wire.sym} 1100 -260 0 0 {name=l31 lab=s3}
C {lab_wire.sym} 1950 200 0 0 {name=l32 lab=tail}
C {lab_wire.sym} 1850 20 0 0 {name=l33 lab=d1}
C {lab_wire.sym} 2140 20 0 0 {name=l34 lab=o1}
C {lab_wire.sym} 2240 140 0 0 {name=l35 lab=nz}
