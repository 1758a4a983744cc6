v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3 pF in 3 units, coupling
large against Cgs3} 30 20 0 0 0.2 0.2 {}
T {10 kohm gate feed,
light load on the tank} 140 -140 0 0 0.2 0.2 {}
T {24 fingers give 7 mA at V_od1
with a low drop on R_L2} 620 -10 0 0 0.2 0.2 {}
T {rppd does not rise when hot,
keeps o2 headroom at ss_hot} 620 -175 0 0 0.2 0.2 {}
N 0 -80 120 -80 {lab=d1}
N 120 -20 120 0 {lab=gate}
N 120 0 300 0 {lab=gate}
N 300 0 460 0 {lab=gate}
N 300 -70 300 0 {lab=gate}
N 0 -160 300 -160 {lab=vg2}
N 300 -160 300 -130 {lab=vg2}
N 0 -260 500 -260 {lab=vdd}
N 500 -260 500 -180 {lab=vdd}
N 500 -120 500 -70 {lab=o2}
N 500 -70 500 -30 {lab=o2}
N 500 -70 700 -70 {lab=o2}
N 500 30 500 120 {lab=vss}
N 500 0 600 0 {lab=vss}
N 600 0 600 120 {lab=vss}
N 0 120 500 120 {lab=vss}
N 500 120 600 120 {lab=vss}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=d1}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=vg2}
C {opin.sym} 700 -70 0 0 {name=p3 lab=o2}
C {iopin.sym} 0 -260 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 120 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -50 2 1 {name=C_C2[2:0]
model=cap_cmim
w=25.82u
l=25.82u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R_B2
w=1u
l=38.42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M3
l=0.13u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=R_L2
w=10u
l=1.96u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 220 0 0 0 {name=l1 lab=gate}
