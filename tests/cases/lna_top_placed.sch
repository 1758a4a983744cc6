v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -230 -160 -170 -160 {lab=rfin}
C {ipin.sym} -230 -160 0 0 {name=p1 sig_type=std_logic lab=rfin}
N -230 -100 -170 -100 {lab=iref}
C {ipin.sym} -230 -100 0 0 {name=p2 sig_type=std_logic lab=iref}
N -230 -40 -170 -40 {lab=t2}
C {ipin.sym} -230 -40 0 0 {name=p3 sig_type=std_logic lab=t2}
N -230 -20 -170 -20 {lab=t1}
C {ipin.sym} -230 -20 0 0 {name=p4 sig_type=std_logic lab=t1}
N -230 0 -170 0 {lab=t0}
C {ipin.sym} -230 0 0 0 {name=p5 sig_type=std_logic lab=t0}
N -230 60 -170 60 {lab=en}
C {ipin.sym} -230 60 0 0 {name=p6 sig_type=std_logic lab=en}
N -230 80 -170 80 {lab=lg}
C {ipin.sym} -230 80 0 0 {name=p7 sig_type=std_logic lab=lg}
N 170 -160 230 -160 {lab=rfout}
C {opin.sym} 230 -160 0 0 {name=p8 sig_type=std_logic lab=rfout}
N 170 20 230 20 {lab=g1}
C {iopin.sym} 230 20 0 0 {name=p9 sig_type=std_logic lab=g1}
N 170 40 230 40 {lab=s1}
C {iopin.sym} 230 40 0 0 {name=p10 sig_type=std_logic lab=s1}
N 170 60 230 60 {lab=d1}
C {iopin.sym} 230 60 0 0 {name=p11 sig_type=std_logic lab=d1}
N -40 -280 -40 -220 {lab=vdd}
C {iopin.sym} -40 -280 3 0 {name=p12 sig_type=std_logic lab=vdd}
N 40 -280 40 -220 {lab=vddb}
C {iopin.sym} 40 -280 3 0 {name=p13 sig_type=std_logic lab=vddb}
N -60 220 -60 280 {lab=vss}
C {iopin.sym} -60 280 1 0 {name=p14 sig_type=std_logic lab=vss}
N 0 220 0 280 {lab=vssd}
C {iopin.sym} 0 280 1 0 {name=p15 sig_type=std_logic lab=vssd}
N 60 220 60 280 {lab=gls}
C {iopin.sym} 60 280 1 0 {name=p16 sig_type=std_logic lab=gls}
C {lna_top.sym} 0 0 0 0 {name=x1}
