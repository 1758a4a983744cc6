v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 units: a 2.3 uA copy
detects I_REF} 240 170 0 0 0.2 0.2 {}
T {weak pull-up,
loses to M_ZN} 240 -250 0 0 0.2 0.2 {}
T {minimum inverter} 540 -250 0 0 0.2 0.2 {}
T {weak pull-up,
well below 1 uA} 840 -250 0 0 0.2 0.2 {}
T {trips near 0.3 V
against M_SP} 840 170 0 0 0.2 0.2 {}
T {holds the loop PMOS
off without I_REF} 1140 -250 0 0 0.2 0.2 {}
T {35 units: a copy of I_REF
limits the pull-down} 1140 170 0 0 0.2 0.2 {}
T {minimum inverter,
en to enb} 1440 -250 0 0 0.2 0.2 {}
T {minimum: its only load
is M_OFF's gate} 1440 170 0 0 0.2 0.2 {}
T {returns the iref line to vss
when en is low: 20 uA at 5 to
9 mV stops every mirror; leaks
2 nA of I_REF at ff_hot_wcs} 1720 170 0 0 0.2 0.2 {}
N 0 -420 220 -420 {lab=vdd}
N 220 -420 520 -420 {lab=vdd}
N 520 -420 820 -420 {lab=vdd}
N 820 -420 1120 -420 {lab=vdd}
N 220 -330 220 -420 {lab=vdd}
N 220 -300 220 -330 {lab=vdd}
N 520 -330 520 -420 {lab=vdd}
N 520 -300 520 -330 {lab=vdd}
N 820 -330 820 -420 {lab=vdd}
N 820 -300 820 -330 {lab=vdd}
N 1120 -330 1120 -420 {lab=vdd}
N 1120 -300 1120 -330 {lab=vdd}
N 0 120 180 120 {lab=iref}
N 220 -270 220 -100 {lab=z}
N 220 -100 220 90 {lab=z}
N 220 -100 440 -100 {lab=z}
N 440 -300 480 -300 {lab=z}
N 440 -300 440 -100 {lab=z}
N 440 -100 440 120 {lab=z}
N 440 120 480 120 {lab=z}
N 220 120 220 150 {lab=vss}
N 220 150 220 190 {lab=vss}
N 520 -270 520 -200 {lab=y}
N 520 -200 520 90 {lab=y}
N 520 -200 1040 -200 {lab=y}
N 1040 -200 1040 -300 {lab=y}
N 1040 -300 1080 -300 {lab=y}
N 520 120 520 150 {lab=vss}
N 520 150 520 190 {lab=vss}
N 0 240 760 240 {lab=va}
N 760 240 760 120 {lab=va}
N 760 120 780 120 {lab=va}
N 820 -270 820 -80 {lab=sn}
N 820 -80 820 90 {lab=sn}
N 820 -80 1080 -80 {lab=sn}
N 820 120 820 150 {lab=vss}
N 820 150 820 320 {lab=vss}
N 1120 -270 1120 -160 {lab=pg}
N 1120 -160 1120 -110 {lab=pg}
N 1120 -160 1300 -160 {lab=pg}
N 1120 -50 1120 90 {lab=nl}
N 1120 -80 1200 -80 {lab=vss}
N 1120 120 1120 150 {lab=vss}
N 1120 150 1120 320 {lab=vss}
N 0 320 820 320 {lab=vss}
N 820 320 1120 320 {lab=vss}
N 1120 -420 1420 -420 {lab=vdd}
N 1420 -330 1420 -420 {lab=vdd}
N 1420 -300 1420 -330 {lab=vdd}
N 1420 -270 1420 -100 {lab=enb}
N 1420 -100 1420 90 {lab=enb}
N 1420 -100 1660 -100 {lab=enb}
N 1660 -100 1660 120 {lab=enb}
N 1420 120 1420 150 {lab=vss}
N 1420 150 1420 320 {lab=vss}
N 1120 320 1420 320 {lab=vss}
N 1700 120 1700 150 {lab=vss}
N 1700 150 1700 320 {lab=vss}
N 1420 320 1700 320 {lab=vss}
N 1700 60 1700 90 {lab=iref}
N 0 400 1380 400 {lab=en}
N 1380 120 1380 400 {lab=en}
N 1380 -300 1380 120 {lab=en}
C {ipin.sym} 0 120 0 0 {name=p1 lab=iref}
C {ipin.sym} 0 240 0 0 {name=p2 lab=va}
C {opin.sym} 1300 -160 0 0 {name=p3 lab=pg}
C {iopin.sym} 0 -420 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 320 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M_SN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M_SP
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -80 0 0 {name=M_SW
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M_SL
l=8u
w=21u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M_ZN
l=8u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M_ZP
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M_YP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M_YN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M_PU
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 190 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 190 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -80 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 120 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_wire.sym} 330 -100 0 0 {name=l7 lab=z}
C {lab_wire.sym} 640 -200 0 0 {name=l8 lab=y}
C {lab_wire.sym} 960 -80 0 0 {name=l9 lab=sn}
C {lab_wire.sym} 1120 20 0 0 {name=l10 lab=nl}
C {ipin.sym} 0 400 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M_EP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M_EN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=M_OFF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 60 0 1 {name=l11 sig_type=std_logic lab=iref}
C {lab_wire.sym} 1540 -100 0 0 {name=l12 lab=enb}
