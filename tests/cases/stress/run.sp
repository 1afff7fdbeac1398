* run at tt, 3.3 V, 27 C
.include cells.spice
.subckt switch a b ctl vssa
XM1 a ctl b vssa sg13_hv_nmos w=1u l=0.45u
.ends switch
Vdd vdd 0 3.3
Xtop vdd out ctl 0 switch
XC out 0 cap_cmim w=4u l=4u
.control
set num_threads=1
set xtrtol=7
tran 1n 1u
print v(out)
.endc
.param vdd=3.3
.end
