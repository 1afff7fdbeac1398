* cells
.subckt inverter in out vdd vss
XP out in vdd vdd sg13_hv_pmos w=2u
+ l=0.45u
XN out in vss vss sg13_hv_nmos w=1u l=0.45u $ pull-down
.ends inverter
