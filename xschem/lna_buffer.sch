v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 pF in 3 units, coupling large against the
follower; top plates on the gate, bottom
plates and their substrate load on o2} 30 20 0 0 0.2 0.2 {}
T {10 kohm gate to VDD,
light load on o2} 160 -140 0 0 0.2 0.2 {}
T {104 fingers at L 0.13 give 12 mA
with half the gate load of L 0.26} 620 -80 0 0 0.2 0.2 {}
T {104 fingers, 52 times the
0.2 mA diode M_N in lna_bias} 280 190 0 0 0.2 0.2 {}
T {6 pF in 5 units,
DC block into 50 ohm} 840 20 0 0 0.2 0.2 {}
N 0 -80 120 -80 {lab=o2}
N 120 -20 120 0 {lab=gate}
N 120 0 300 0 {lab=gate}
N 300 0 460 0 {lab=gate}
N 300 -70 300 0 {lab=gate}
N 0 -200 300 -200 {lab=vdd}
N 300 -200 500 -200 {lab=vdd}
N 300 -200 300 -130 {lab=vdd}
N 500 -200 500 -30 {lab=vdd}
N 500 0 600 0 {lab=vss}
N 500 30 500 80 {lab=source}
N 500 80 500 120 {lab=source}
N 500 80 820 80 {lab=source}
N 820 140 820 160 {lab=out}
N 820 160 1000 160 {lab=out}
N 0 150 460 150 {lab=vbn}
N 500 150 600 150 {lab=vss}
N 600 150 600 260 {lab=vss}
N 500 180 500 260 {lab=vss}
N 0 260 500 260 {lab=vss}
N 500 260 600 260 {lab=vss}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=o2}
C {ipin.sym} 0 150 0 0 {name=p2 lab=vbn}
C {opin.sym} 1000 160 0 0 {name=p3 lab=out}
C {iopin.sym} 0 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 260 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -50 2 0 {name=C_C3[2:0]
model=cap_cmim
w=29.81u
l=29.81u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R_B4
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4
l=0.13u
w=520u
ng=104
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 150 0 0 {name=M5
l=0.26u
w=520u
ng=104
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 820 110 0 0 {name=C_OUT[4:0]
model=cap_cmim
w=28.28u
l=28.28u
m=1
spiceprefix=X
}
C {lab_wire.sym} 220 0 0 0 {name=l2 lab=gate}
C {lab_wire.sym} 620 80 0 0 {name=l3 lab=source}
