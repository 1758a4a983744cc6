LNA supply power, idle, code 4
.include spice/coil.spice
.include spice/lna_core.spice
.include spice/lna_die.spice
.include spice/lna_top.spice
.include spice/package.spice
.options method=gear reltol=1e-4

* board supply for both supply pins, and the bench's own supply for the reference and pins
Vsupply board 0 {vdd}
Vbench bench 0 {vdd}
Iref bench iref 20u
Rref bench iref 100meg

* code 4
Rtrim0 t0 0 1k
Rtrim1 t1 0 1k
Rtrim2 t2 bench 1k

* normal mode: en high and lg low, through 1 kohm like the trim pins
Ren en bench 1k
Rlg lg 0 1k

* terminated ports
Rsource rfin 0 50
xpkg rfin rfout iref t0 t1 t2 en lg board board 0 package
Rload rfout 0 50

.control
tran 0.1n 200n
let supply_power = -v(board) * i(vsupply)
meas tran power_w avg supply_power from=100n to=200n
let power_mw = power_w * 1000
print power_mw
.endc
.end
