* lna_core with the bias loop opened between ota and pg, for the loop bench
* It must follow spice/lna_core.spice, instance for instance and in the same order.
.param inject_v=0 inject_i=0
.subckt lna_core g1 s1 d1 o2 vbn iref t0 t1 t2 en lg vdd vss
xstage1 g1 s1 d1 va vdd vss lg lna_stage1
xstage2 d1 vg2 o2 vdd vss lna_stage2
xbias iref t0 t1 t2 va vg2 vbn ota pg vdd vss lna_bias
xstartup iref va pg vdd vss en lna_startup
xdecap vdd vss lna_decap

* Injection, both off unless the bench sets one. The series source has its + side on pg
* and the current goes into ota, as lna/loop.py reads them. Both come last to leave the
* instances above in lna_core's order, so that every sample draws the same die.
Vinject pg ota dc 0 ac {inject_v}
Iinject 0 ota dc 0 ac {inject_i}
.ends lna_core
