* Fractia wake-up of the controller as kit cells

.include design/fractia.spice
.include build/ctrl/fractia_ctrl.spice

* Give the unpowered controller's nodes a path to ground, because its
* operating point with the rail off does not converge otherwise. Add 10 aF
* on every node too, because without it the run stopped with a timestep too
* small on CLK as the reset was released.
.options rshunt=1e12 cshunt=1e-17

* Use the KLU solver, because factoring the matrix of some 16,700 equations
* took over a quarter of the run with the default one.
.options klu

* Supplies, with copies of their values for the measurements
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vddd}
vvssa VSSA 0 0
vvssd VSSD 0 0
vlevel_vdd level_vdd 0 {vdd}
vlevel_vddd level_vddd 0 {vddd}

* Clock and power-down from 50 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clk_source CLK 50
* PD falls at 0.3 us. The operating point already holds the power-down
* state, so a longer lead-in adds nothing.
vpd pd_source 0 pwl(0 {vddd} 0.3u {vddd} 0.301u 0)
rpd pd_source PD 50

* Reference current with 10 Mohm beside it
ibias 0 IBIAS 1u
rbias IBIAS 0 10Meg

* Ramp at rest from 1 kohm
vramp ramp_out 0 0.5
rramp ramp_out RAMP 1k

* Dark photodiodes
cpd0 pix0 0 30f
cpd1 pix1 0 30f
cpd2 pix2 0 30f
cpd3 pix3 0 30f
cpd4 pix4 0 30f
cpd5 pix5 0 30f
cpd6 pix6 0 30f
cpd7 pix7 0 30f
cpd8 pix8 0 30f
cpd9 pix9 0 30f
cpd10 pix10 0 30f
cpd11 pix11 0 30f
cpd12 pix12 0 30f
cpd13 pix13 0 30f
cpd14 pix14 0 30f
cpd15 pix15 0 30f

* Macro, with the controller as kit cells behind its header
xdut VDDA VSSA VDDD VSSD CLK PD IBIAS RAMP pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO fractia

* Loads, on a supply of their own so that their leakage stays out of VDDD's figure
vvload VLOAD 0 {vddd}
cvout VOUT 0 100f
xload_code0 load_code0 CODE0 VLOAD VSSD sg13g2_inv_1
xload_code1 load_code1 CODE1 VLOAD VSSD sg13g2_inv_1
xload_code2 load_code2 CODE2 VLOAD VSSD sg13g2_inv_1
xload_code3 load_code3 CODE3 VLOAD VSSD sg13g2_inv_1
xload_code4 load_code4 CODE4 VLOAD VSSD sg13g2_inv_1
xload_code5 load_code5 CODE5 VLOAD VSSD sg13g2_inv_1
xload_code6 load_code6 CODE6 VLOAD VSSD sg13g2_inv_1
xload_code7 load_code7 CODE7 VLOAD VSSD sg13g2_inv_1
xload_row0 load_row0 ROW0 VLOAD VSSD sg13g2_inv_1
xload_row1 load_row1 ROW1 VLOAD VSSD sg13g2_inv_1
xload_row2 load_row2 ROW2 VLOAD VSSD sg13g2_inv_1
xload_row3 load_row3 ROW3 VLOAD VSSD sg13g2_inv_1
xload_valid load_valid VALID VLOAD VSSD sg13g2_inv_1
xload_ramp_go load_ramp_go RAMP_GO VLOAD VSSD sg13g2_inv_1

.control
set num_threads=1
save level_vdd level_vddd PD VALID xdut.vdd_ctrl xdut.rst_n xdut.samp_hv xdut.hold_hv xdut.track_hv xdut.rst_hv xdut.sel0_hv xdut.sel1_hv xdut.sel2_hv xdut.sel3_hv xdut.sel4_hv xdut.sel5_hv xdut.sel6_hv xdut.sel7_hv xdut.sel8_hv xdut.sel9_hv xdut.sel10_hv xdut.sel11_hv xdut.sel12_hv xdut.sel13_hv xdut.sel14_hv xdut.sel15_hv
tran 2n 1.9u 0 5n
let vdd_half = v(level_vdd)[0] / 2
let vddd_half = v(level_vddd)[0] / 2

* Reset release only once the switched rail is up
meas tran t_pd when v(PD)=$&vddd_half fall=1
meas tran t_release when v(xdut.rst_n)=$&vddd_half rise=1
meas tran rail_at_release find v(xdut.vdd_ctrl) at=$&t_release
let release_us = (t_release - t_pd) * 1e6
let rail_fraction = rail_at_release / (2 * vddd_half)
let wake_errors = (rail_fraction lt 0.9)

* Controller in reset until release, then in its wait state with row 0 held in reset
meas tran sel0_early max v(xdut.sel0_hv) from=$&t_pd to=$&t_release
let wake_errors = wake_errors + (sel0_early gt vdd_half)
meas tran sel1_peak max v(xdut.sel1_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel1_peak gt vdd_half)
meas tran sel2_peak max v(xdut.sel2_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel2_peak gt vdd_half)
meas tran sel3_peak max v(xdut.sel3_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel3_peak gt vdd_half)
meas tran sel4_peak max v(xdut.sel4_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel4_peak gt vdd_half)
meas tran sel5_peak max v(xdut.sel5_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel5_peak gt vdd_half)
meas tran sel6_peak max v(xdut.sel6_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel6_peak gt vdd_half)
meas tran sel7_peak max v(xdut.sel7_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel7_peak gt vdd_half)
meas tran sel8_peak max v(xdut.sel8_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel8_peak gt vdd_half)
meas tran sel9_peak max v(xdut.sel9_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel9_peak gt vdd_half)
meas tran sel10_peak max v(xdut.sel10_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel10_peak gt vdd_half)
meas tran sel11_peak max v(xdut.sel11_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel11_peak gt vdd_half)
meas tran sel12_peak max v(xdut.sel12_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel12_peak gt vdd_half)
meas tran sel13_peak max v(xdut.sel13_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel13_peak gt vdd_half)
meas tran sel14_peak max v(xdut.sel14_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel14_peak gt vdd_half)
meas tran sel15_peak max v(xdut.sel15_hv) from=$&t_pd to=1.9u
let wake_errors = wake_errors + (sel15_peak gt vdd_half)
meas tran valid_peak max v(VALID) from=$&t_pd to=1.9u
meas tran hold_peak max v(xdut.hold_hv) from=$&t_pd to=1.9u
meas tran track_peak max v(xdut.track_hv) from=$&t_pd to=1.9u
let wait_after_release = t_release + 400n
meas tran samp_low min v(xdut.samp_hv) from=$&wait_after_release to=1.9u
meas tran sel0_low min v(xdut.sel0_hv) from=$&wait_after_release to=1.9u
meas tran rst_low min v(xdut.rst_hv) from=$&wait_after_release to=1.9u
let wake_errors = wake_errors + (valid_peak gt vddd_half) + (hold_peak gt vdd_half) + (track_peak gt vdd_half)
let wake_errors = wake_errors + (samp_low lt vdd_half) + (sel0_low lt vdd_half) + (rst_low lt vdd_half)
print release_us rail_fraction wake_errors
.endc

.end
