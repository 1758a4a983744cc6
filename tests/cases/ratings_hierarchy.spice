* two inverters in a chain, each with a MIM load, for the device-voltage reader
.subckt inverter a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2 y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=1
XC1 y vss cap_cmim w=5u l=5u
.ends
.subckt chain in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss inverter
.ends
