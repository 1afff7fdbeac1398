* Controller cells over 64 conversion cycles

* This record runs outside sign-off, because 340 clock cycles of about 300
* kit cells take about an hour of CPU time in ngspice.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/ctrl/fractia_ctrl.spice
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17
.temp 27

* Supply and stimulus
vvdd vddc 0 1.2
vclk clk_source 0 pulse(0 1.2 50n 1n 1n 49n 100n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 200n 0 201n 1.2)

* Comparator turns 40 cycles into the conversion
.param t_ramp_go={250n + 276*100n}
vcomp comp 0 pwl(0 0 {t_ramp_go + 40*100n + 37n} 0 {t_ramp_go + 40*100n + 38n} 1.2)

xctrl clk rst_n comp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rst samp hold track ramp_go code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 valid vddc 0 fractia_ctrl

* Loads: one kit cell input on each output
xload_sel0 load_sel0 sel0 vddc 0 sg13g2_inv_1
xload_sel1 load_sel1 sel1 vddc 0 sg13g2_inv_1
xload_sel2 load_sel2 sel2 vddc 0 sg13g2_inv_1
xload_sel3 load_sel3 sel3 vddc 0 sg13g2_inv_1
xload_sel4 load_sel4 sel4 vddc 0 sg13g2_inv_1
xload_sel5 load_sel5 sel5 vddc 0 sg13g2_inv_1
xload_sel6 load_sel6 sel6 vddc 0 sg13g2_inv_1
xload_sel7 load_sel7 sel7 vddc 0 sg13g2_inv_1
xload_sel8 load_sel8 sel8 vddc 0 sg13g2_inv_1
xload_sel9 load_sel9 sel9 vddc 0 sg13g2_inv_1
xload_sel10 load_sel10 sel10 vddc 0 sg13g2_inv_1
xload_sel11 load_sel11 sel11 vddc 0 sg13g2_inv_1
xload_sel12 load_sel12 sel12 vddc 0 sg13g2_inv_1
xload_sel13 load_sel13 sel13 vddc 0 sg13g2_inv_1
xload_sel14 load_sel14 sel14 vddc 0 sg13g2_inv_1
xload_sel15 load_sel15 sel15 vddc 0 sg13g2_inv_1
xload_rst load_rst rst vddc 0 sg13g2_inv_1
xload_samp load_samp samp vddc 0 sg13g2_inv_1
xload_hold load_hold hold vddc 0 sg13g2_inv_1
xload_track load_track track vddc 0 sg13g2_inv_1
xload_ramp_go load_ramp_go ramp_go vddc 0 sg13g2_inv_1
xload_code0 load_code0 code0 vddc 0 sg13g2_inv_1
xload_code1 load_code1 code1 vddc 0 sg13g2_inv_1
xload_code2 load_code2 code2 vddc 0 sg13g2_inv_1
xload_code3 load_code3 code3 vddc 0 sg13g2_inv_1
xload_code4 load_code4 code4 vddc 0 sg13g2_inv_1
xload_code5 load_code5 code5 vddc 0 sg13g2_inv_1
xload_code6 load_code6 code6 vddc 0 sg13g2_inv_1
xload_code7 load_code7 code7 vddc 0 sg13g2_inv_1
xload_row0 load_row0 row0 vddc 0 sg13g2_inv_1
xload_row1 load_row1 row1 vddc 0 sg13g2_inv_1
xload_row2 load_row2 row2 vddc 0 sg13g2_inv_1
xload_row3 load_row3 row3 vddc 0 sg13g2_inv_1
xload_valid load_valid valid vddc 0 sg13g2_inv_1

.control
set num_threads=1
save vvdd#branch ramp_go
tran 1n 35u 0 5n
meas tran t_go when v(ramp_go)=0.6 rise=1
let t_end = t_go + 6.4u
let vdd_power_uw = -i(vvdd) * 1.2 * 1e6
meas tran ctrl_uw avg vdd_power_uw from=$&t_go to=$&t_end
print ctrl_uw
.endc

.end
