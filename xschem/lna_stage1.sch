v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 pF in 3 units, DC block
with small series reactance} 30 20 0 0 0.2 0.2 {}
T {bias filter, 10 kohm} 260 -320 0 0 0.2 0.2 {}
T {2 pF in 2 units puts the
bias filter pole near 8 MHz} 220 -110 0 0 0.2 0.2 {}
T {10 kohm gate feed,
large against the match} 410 -45 0 0 0.2 0.2 {}
T {30 fingers give 7.5 mA
at 0.2 V overdrive} 760 -10 0 0 0.2 0.2 {}
T {40 fingers keep cascode
headroom at ss_cold} 760 -130 0 0 0.2 0.2 {}
T {0.4 pF brings C_t near
0.6 pF for a Q_in of 1.1} 260 60 0 0 0.2 0.2 {}
T {1.12 pF in 2 units tunes Ld to
the band with M_LG's off C beside it} 700 -370 0 0 0.2 0.2 {}
T {rsil half of the tank
load, de-Qs the tank} 1140 -245 0 0 0.2 0.2 {}
T {rppd half, halves the load TC
and holds IIP3 over temperature} 1140 -355 0 0 0.2 0.2 {}
T {rppd, 0.03 square: with M_LG about 17 ohm
across the tank at tt, a 10 dB step ahead of M3;
rppd's flat TC offsets M_LG's, where rsil
spread the step over 3.2 dB} 1680 -300 0 0 0.2 0.2 {}
T {72 fingers: on-resistance a third of the
switched leg, so its spread over the corners
stays small; no gate bypass, 0.6 pF from lgb
to vdd moved low-gain IIP3 under 0.01 dB
at tt on a 48-finger trial} 1440 -480 0 0 0.2 0.2 {}
T {minimum inverter, lg to lgb,
static, so speed does not matter} 1860 -480 0 0 0.2 0.2 {}
N 0 -80 120 -80 {lab=g1}
N 120 -20 120 0 {lab=gate}
N 120 0 400 0 {lab=gate}
N 400 0 500 0 {lab=gate}
N 500 0 600 0 {lab=gate}
N 400 -70 400 0 {lab=gate}
N 500 0 500 50 {lab=gate}
N 0 -330 120 -330 {lab=vg1}
N 120 -270 120 -240 {lab=vfilt}
N 120 -240 260 -240 {lab=vfilt}
N 260 -240 400 -240 {lab=vfilt}
N 260 -240 260 -210 {lab=vfilt}
N 400 -240 400 -130 {lab=vfilt}
N 260 -150 260 -130 {lab=vss}
N 640 -90 640 -30 {lab=casc}
N 640 30 640 160 {lab=s1}
N 500 110 500 160 {lab=s1}
N 500 160 640 160 {lab=s1}
N 0 160 500 160 {lab=s1}
N 600 -120 570 -120 {lab=vdd}
N 570 -120 570 -440 {lab=vdd}
N 0 -440 570 -440 {lab=vdd}
N 570 -440 880 -440 {lab=vdd}
N 880 -440 1100 -440 {lab=vdd}
N 880 -440 880 -300 {lab=vdd}
N 1100 -440 1100 -370 {lab=vdd}
N 640 -150 640 -200 {lab=d1}
N 640 -200 880 -200 {lab=d1}
N 880 -200 1100 -200 {lab=d1}
N 1100 -200 1320 -200 {lab=d1}
N 880 -240 880 -200 {lab=d1}
N 1100 -310 1100 -260 {lab=dp}
N 640 0 740 0 {lab=vss}
N 640 -120 740 -120 {lab=vss}
N 740 -120 740 0 {lab=vss}
N 740 0 740 240 {lab=vss}
N 0 240 740 240 {lab=vss}
N 1100 -440 1640 -440 {lab=vdd}
N 1640 -400 1640 -440 {lab=vdd}
N 1640 -370 1640 -400 {lab=vdd}
N 1640 -340 1640 -310 {lab=lgx}
N 1640 -250 1640 -200 {lab=d1}
N 1320 -200 1640 -200 {lab=d1}
N 1640 -440 1820 -440 {lab=vdd}
N 1820 -400 1820 -440 {lab=vdd}
N 1820 -370 1820 -400 {lab=vdd}
N 1820 -340 1820 -310 {lab=lgb}
N 1820 -310 1820 -280 {lab=lgb}
N 1820 -250 1820 -220 {lab=vss}
N 1820 -220 1820 -190 {lab=vss}
N 1780 -370 1780 -310 {lab=lg}
N 1780 -310 1780 -250 {lab=lg}
N 1720 -310 1780 -310 {lab=lg}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=g1}
C {iopin.sym} 0 160 0 1 {name=p2 lab=s1}
C {iopin.sym} 1320 -200 0 0 {name=p3 lab=d1}
C {ipin.sym} 0 -330 0 0 {name=p4 lab=vg1}
C {iopin.sym} 0 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 240 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -50 0 0 {name=C_IN[2:0]
model=cap_cmim
w=29.81u
l=29.81u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 -300 0 0 {name=R_F
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 260 -180 0 0 {name=C_F[1:0]
model=cap_cmim
w=25.82u
l=25.82u
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 -130 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R_B1
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M1
l=0.13u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -120 0 0 {name=M2
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 500 80 0 0 {name=C_EX
model=cap_cmim
w=16.33u
l=16.33u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 880 -270 2 0 {name=C_T[1:0]
model=cap_cmim
w=19.30u
l=19.30u
m=1
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} 1100 -230 2 0 {name=R_P
w=4u
l=14.46u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1100 -340 2 0 {name=R_P2
w=10u
l=0.79u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 320 0 0 0 {name=l2 lab=gate}
C {lab_wire.sym} 340 -240 0 0 {name=l3 lab=vfilt}
C {lab_wire.sym} 640 -60 0 0 {name=l4 lab=casc}
C {lab_wire.sym} 1100 -280 0 0 {name=l5 lab=dp}
C {ipin.sym} 1720 -310 0 0 {name=p7 lab=lg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -370 0 0 {name=M_LG
l=0.13u
w=360u
ng=72
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1640 -280 2 0 {name=R_LG
w=20u
l=0.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -370 0 0 {name=M_GP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=M_GN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -370 0 0 {name=l3 sig_type=std_logic lab=lgb}
C {lab_pin.sym} 1820 -310 0 1 {name=l4 sig_type=std_logic lab=lgb}
C {lab_pin.sym} 1820 -190 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1640 -325 0 0 {name=l6 lab=lgx}
