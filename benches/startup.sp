LNA start-up from a supply ramp, code 4
.include spice/coil.spice
.include spice/lna_core.spice
.include spice/lna_die.spice
.include spice/lna_top.spice
.include spice/package.spice
.options method=gear reltol=1e-4

* board supply and reference ramp together from 0 in 10 us
.param reference=20u
Vsupply board 0 pwl(0 0 10u {vdd})
Vbench bench 0 pwl(0 0 10u {vdd})
Iref bench iref pwl(0 0 10u {reference})
Rref bench iref 100meg

* code 4
Rtrim0 t0 0 1k
Rtrim1 t1 0 1k
Rtrim2 t2 bench 1k

* normal mode: en high and lg low, through 1 kohm like the trim pins
Ren en bench 1k
Rlg lg 0 1k

Rsource rfin 0 50
xpkg rfin rfout iref t0 t1 t2 en lg board board 0 package
Rload rfout 0 50

.control
tran 20n 20u 0 20n uic
meas tran i1 find i(l.xpkg.xtop.xls.l1) at=20u
let i1_ma = i1 * 1000
print i1_ma

* power-down: no reference current, the amplifier must stay off
alterparam reference=0
reset
tran 20n 20u 0 20n uic
meas tran i1_off find i(l.xpkg.xtop.xls.l1) at=20u
meas tran supply_off find i(vsupply) at=20u
let i1_off_ua = i1_off * 1e6
let supply_off_ua = -supply_off * 1e6
print i1_off_ua supply_off_ua
.endc
.end
