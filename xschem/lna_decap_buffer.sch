v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 2 ohm, near the K peak: damps the bond wire's resonance with C_D} 30 -130 0 0 0.2 0.2 {}
T {36 units of 30 x 30 um (the generator's largest), 49 pF in all} 30 -30 0 0 0.2 0.2 {}
T {bottom plates on their own return pin, so that the
output current does not flow in the die's ground bonds} 30 40 0 0 0.2 0.2 {}
T {R_D's body is the substrate, on the die's ground} -150 -60 0 0 0.2 0.2 {}
N -160 -160 0 -160 {lab=vdd}
N 0 -160 0 -130 {lab=vdd}
N 0 -70 0 -30 {lab=plate}
N 0 30 0 70 {lab=ret}
N -160 70 0 70 {lab=ret}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 70 0 1 {name=p2 lab=ret}
C {iopin.sym} -160 -100 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=R_D
w=10u
l=1.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_D[35:0]
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_wire.sym} 0 -50 0 0 {name=l1 lab=plate}
