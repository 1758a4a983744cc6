* lna_core: stage 1, stage 2, bias, start-up and the core's decoupling
.subckt lna_core g1 s1 d1 o2 vbn iref t0 t1 t2 en lg vdd vss
xstage1 g1 s1 d1 va vdd vss lg lna_stage1
xstage2 d1 vg2 o2 vdd vss lna_stage2

* OTA output and loop PMOS gates are one net here; the loop bench opens it
xbias iref t0 t1 t2 va vg2 vbn pg pg vdd vss lna_bias
xstartup iref va pg vdd vss en lna_startup
xdecap vdd vss lna_decap
.ends lna_core
