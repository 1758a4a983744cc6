v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@rfin @@rfout @@iref @@t0 @@t1 @@t2 @@en @@lg @@vdd @@vddb @@vss @@vssd @@gls @@g1 @@s1 @@d1 lna_top"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lna_top.sym]]/../spice/coil.spice]
.include [file normalize [file dirname [abs_sym_path lna_top.sym]]/../build/netlist/lna_die.spice]
.include [file normalize [file dirname [abs_sym_path lna_top.sym]]/../spice/lna_top.spice]
)"
}
V {}
S {}
E {}
L 4 -150 -200 150 -200 {}
L 4 150 -200 150 200 {}
L 4 150 200 -150 200 {}
L 4 -150 200 -150 -200 {}
L 4 -150 -70 -100 -70 {}
L 4 -150 30 -100 30 {}
L 4 150 -10 100 -10 {}
T {@symname} -60 -150 0 0 0.4 0.4 {}
T {@name} 155 -235 0 0 0.3 0.3 {}
T {2.44 GHz LNA with Lg, Ls, Ld} -110 -110 0 0 0.2 0.2 {}
T {trim} -100 -66 0 0 0.2 0.2 {layer=8}
T {mode} -100 34 0 0 0.2 0.2 {layer=8}
T {pads} 60 -6 0 0 0.2 0.2 {layer=8}
L 4 -170 -160 -150 -160 {}
B 5 -172.5 -162.5 -167.5 -157.5 {name=rfin dir=in}
T {rfin} -145 -166 0 0 0.2 0.2 {}
L 4 150 -160 170 -160 {}
B 5 167.5 -162.5 172.5 -157.5 {name=rfout dir=out}
T {rfout} 145 -166 0 1 0.2 0.2 {}
L 4 -170 -100 -150 -100 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=iref dir=in}
T {iref} -145 -106 0 0 0.2 0.2 {}
L 4 -170 -40 -150 -40 {}
B 5 -172.5 -42.5 -167.5 -37.5 {name=t2 dir=in}
T {t2} -145 -46 0 0 0.2 0.2 {}
L 4 -170 -20 -150 -20 {}
B 5 -172.5 -22.5 -167.5 -17.5 {name=t1 dir=in}
T {t1} -145 -26 0 0 0.2 0.2 {}
L 4 -170 0 -150 0 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=t0 dir=in}
T {t0} -145 -6 0 0 0.2 0.2 {}
L 4 -170 60 -150 60 {}
B 5 -172.5 57.5 -167.5 62.5 {name=en dir=in}
T {en} -145 54 0 0 0.2 0.2 {}
L 4 -170 80 -150 80 {}
B 5 -172.5 77.5 -167.5 82.5 {name=lg dir=in}
T {lg} -145 74 0 0 0.2 0.2 {}
L 4 150 20 170 20 {}
B 5 167.5 17.5 172.5 22.5 {name=g1 dir=inout}
T {g1} 145 14 0 1 0.2 0.2 {}
L 4 150 40 170 40 {}
B 5 167.5 37.5 172.5 42.5 {name=s1 dir=inout}
T {s1} 145 34 0 1 0.2 0.2 {}
L 4 150 60 170 60 {}
B 5 167.5 57.5 172.5 62.5 {name=d1 dir=inout}
T {d1} 145 54 0 1 0.2 0.2 {}
L 4 -40 -220 -40 -200 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=vdd dir=inout}
T {vdd} -34 -195 1 0 0.2 0.2 {}
L 4 40 -220 40 -200 {}
B 5 37.5 -222.5 42.5 -217.5 {name=vddb dir=inout}
T {vddb} 46 -195 1 0 0.2 0.2 {}
L 4 -60 200 -60 220 {}
B 5 -62.5 217.5 -57.5 222.5 {name=vss dir=inout}
T {vss} -54 195 3 0 0.2 0.2 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=vssd dir=inout}
T {vssd} 6 195 3 0 0.2 0.2 {}
L 4 60 200 60 220 {}
B 5 57.5 217.5 62.5 222.5 {name=gls dir=inout}
T {gls} 66 195 3 0 0.2 0.2 {}
