LNA output buffer, voltage gain from o2 into 50 ohm at 2.44 GHz, in its package
.include spice/package.spice

* board supply for vddb, and the bench's own supply for the bias
Vsupply board 0 {vdd}
Vbench bench 0 {vdd}

* vbn from a copy of lna_bias's diode M_N at its 0.2 mA
Ibias bench vbn 0.2m
XMN vbn vbn 0 0 sg13_lv_nmos w=10u l=0.26u ng=2 m=1

* o2 driven through about stage 2's output resistance (R_L2)
Vdrive drive 0 dc 0 ac 1
Rdrive drive o2 58

xpkg o2 vbn rfout board 0 package_buffer
Rload rfout 0 50

.control
set num_threads=1
op
let follower_ma = -i(vsupply) * 1000
print follower_ma
ac lin 1 2.44g 2.44g
let gain_db = db(v(rfout) / v(o2))
print gain_db
.endc
.end
