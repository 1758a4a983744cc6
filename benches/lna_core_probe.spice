* lna_core with stage 2's supply through a 0 V source, for the enable bench
* It must follow spice/lna_core.spice, instance for instance and in the same order.
.subckt lna_core g1 s1 d1 o2 vbn iref t0 t1 t2 en lg vdd vss
xstage1 g1 s1 d1 va vdd vss lg lna_stage1
xstage2 d1 vg2 o2 vdd_stage2 vss lna_stage2

* OTA output and loop PMOS gates are one net here; the loop bench opens it
xbias iref t0 t1 t2 va vg2 vbn pg pg vdd vss lna_bias
xstartup iref va pg vdd vss en lna_startup
xdecap vdd vss lna_decap

* M3's current is R_L2's, the only DC path from vdd in stage 2. The probe comes last to
* leave the instances above in lna_core's order, so that every sample draws the same die.
Vstage2 vdd vdd_stage2 dc 0
.ends lna_core
