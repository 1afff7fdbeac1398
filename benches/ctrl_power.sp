* Controller cells over 20 cycles of the wake-up wait

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/ctrl/fractia_ctrl.spice
* KLU and the 10 aF on every node come from the earlier runs that started from
* preset flip-flops, which stopped on the clock input without the 10 aF. KLU once
* moved a long run's row timing, so compare any change of solver with the default.
.options method=gear reltol=1e-4 klu cshunt=1e-17
.temp 27

* Supplies and clock
vvddc vddc 0 1.2
vvload vload 0 1.2
vclk clk_source 0 pulse(0 1.2 50n 1n 1n 49n 100n)
rclk clk_source clk 50

* Reset released at 200 ns, comparator low
vrst rst_n 0 pwl(0 0 200n 0 201n 1.2)
vcomp comp 0 0

* Dark code 0 from 50 ohm
rdark0 dark0 0 50
rdark1 dark1 0 50
rdark2 dark2 0 50
rdark3 dark3 0 50
rdark4 dark4 0 50

* Window of the wait, two cycles after the synchroniser lets go
.csparam t_from=450n
.csparam t_to=2450n

xctrl clk rst_n comp dark0 dark1 dark2 dark3 dark4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rst samp hold track ramp_go dark_on dark_reset code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 valid vddc 0 fractia_ctrl

* One kit inverter on each output, on a supply of its own
xload_sel0 load_sel0 sel0 vload 0 sg13g2_inv_1
xload_sel1 load_sel1 sel1 vload 0 sg13g2_inv_1
xload_sel2 load_sel2 sel2 vload 0 sg13g2_inv_1
xload_sel3 load_sel3 sel3 vload 0 sg13g2_inv_1
xload_sel4 load_sel4 sel4 vload 0 sg13g2_inv_1
xload_sel5 load_sel5 sel5 vload 0 sg13g2_inv_1
xload_sel6 load_sel6 sel6 vload 0 sg13g2_inv_1
xload_sel7 load_sel7 sel7 vload 0 sg13g2_inv_1
xload_sel8 load_sel8 sel8 vload 0 sg13g2_inv_1
xload_sel9 load_sel9 sel9 vload 0 sg13g2_inv_1
xload_sel10 load_sel10 sel10 vload 0 sg13g2_inv_1
xload_sel11 load_sel11 sel11 vload 0 sg13g2_inv_1
xload_sel12 load_sel12 sel12 vload 0 sg13g2_inv_1
xload_sel13 load_sel13 sel13 vload 0 sg13g2_inv_1
xload_sel14 load_sel14 sel14 vload 0 sg13g2_inv_1
xload_sel15 load_sel15 sel15 vload 0 sg13g2_inv_1
xload_rst load_rst rst vload 0 sg13g2_inv_1
xload_samp load_samp samp vload 0 sg13g2_inv_1
xload_hold load_hold hold vload 0 sg13g2_inv_1
xload_track load_track track vload 0 sg13g2_inv_1
xload_ramp_go load_ramp_go ramp_go vload 0 sg13g2_inv_1
xload_dark_on load_dark_on dark_on vload 0 sg13g2_inv_1
xload_dark_reset load_dark_reset dark_reset vload 0 sg13g2_inv_1
xload_code0 load_code0 code0 vload 0 sg13g2_inv_1
xload_code1 load_code1 code1 vload 0 sg13g2_inv_1
xload_code2 load_code2 code2 vload 0 sg13g2_inv_1
xload_code3 load_code3 code3 vload 0 sg13g2_inv_1
xload_code4 load_code4 code4 vload 0 sg13g2_inv_1
xload_code5 load_code5 code5 vload 0 sg13g2_inv_1
xload_code6 load_code6 code6 vload 0 sg13g2_inv_1
xload_code7 load_code7 code7 vload 0 sg13g2_inv_1
xload_row0 load_row0 row0 vload 0 sg13g2_inv_1
xload_row1 load_row1 row1 vload 0 sg13g2_inv_1
xload_row2 load_row2 row2 vload 0 sg13g2_inv_1
xload_row3 load_row3 row3 vload 0 sg13g2_inv_1
xload_valid load_valid valid vload 0 sg13g2_inv_1

.control
set num_threads=1
save vvddc#branch
tran 1n $&t_to 0 5n
let ctrl_power_uw = -i(vvddc) * 1.2 * 1e6
meas tran ctrl_uw avg ctrl_power_uw from=$&t_from to=$&t_to
print ctrl_uw
.endc

.end
