* Fractia wake-up of the controller as kit cells

.include design/fractia.spice
.include build/ctrl/fractia_ctrl.spice

* Give the unpowered controller's nodes a path to ground, because its
* operating point with the rail off does not converge otherwise. Add 100 aF
* on every node too, because without it the run stopped with a timestep too
* small on CLK as the reset was released. 10 aF was enough until the
* controller gained its dark-compensation logic.
.options rshunt=1e12 cshunt=1e-16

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
* state, so a longer lead-in adds nothing. PD rises again at 1.9 us, at the
* end of the wake-up window, to catch the switched rail at power-down entry.
vpd pd_source 0 pwl(0 {vddd} 0.3u {vddd} 0.301u 0 1.9u 0 1.901u {vddd})
rpd pd_source PD 50

* Dark code 0, each bit tied to VSSD through 50 ohm
rdark0 DARK0 VSSD 50
rdark1 DARK1 VSSD 50
rdark2 DARK2 VSSD 50
rdark3 DARK3 VSSD 50
rdark4 DARK4 VSSD 50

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
xdut VDDA VSSA VDDD VSSD CLK PD IBIAS RAMP DARK0 DARK1 DARK2 DARK3 DARK4 pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO fractia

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

* Weak pulls toward the far rail in power-down
* Every node has 1 Tohm to ground here, so an output left floating in
* power-down would read 0 V. Each held output is pulled toward the other
* rail through 10 Mohm, from supplies of their own. A driven output moves
* by well under a millivolt, a floating one by hundreds of millivolts. The
* pulls follow PD. Left on after PD fell, they raised the glitch on VALID
* during the rail's ramp from 0.15 V to 0.53 V at tt, near the check's 0.6 V.
vpull_logic pull_logic 0 pwl(0 {vddd} 0.3u {vddd} 0.301u 0 1.9u 0 1.901u {vddd})
vpull_analog pull_analog 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 1.9u 0 1.901u {vdd})
rpull_vout VOUT pull_analog 10Meg
rpull_comparator xdut.comp_hv pull_analog 10Meg
rpull_code0 CODE0 pull_logic 10Meg
rpull_code1 CODE1 pull_logic 10Meg
rpull_code2 CODE2 pull_logic 10Meg
rpull_code3 CODE3 pull_logic 10Meg
rpull_code4 CODE4 pull_logic 10Meg
rpull_code5 CODE5 pull_logic 10Meg
rpull_code6 CODE6 pull_logic 10Meg
rpull_code7 CODE7 pull_logic 10Meg
rpull_row0 ROW0 pull_logic 10Meg
rpull_row1 ROW1 pull_logic 10Meg
rpull_row2 ROW2 pull_logic 10Meg
rpull_row3 ROW3 pull_logic 10Meg
rpull_valid VALID pull_logic 10Meg
rpull_ramp_go RAMP_GO pull_logic 10Meg

.control
set num_threads=1
save level_vdd level_vddd PD VOUT xdut.comp_hv CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO xdut.vdd_ctrl xdut.rst_n xdut.samp_hv xdut.hold_hv xdut.track_hv xdut.rst_hv xdut.sel0_hv xdut.sel1_hv xdut.sel2_hv xdut.sel3_hv xdut.sel4_hv xdut.sel5_hv xdut.sel6_hv xdut.sel7_hv xdut.sel8_hv xdut.sel9_hv xdut.sel10_hv xdut.sel11_hv xdut.sel12_hv xdut.sel13_hv xdut.sel14_hv xdut.sel15_hv
tran 2n 2.05u 0 5n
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

* Rail peak over the 150 ns after PD rises again
meas tran t_pd_entry when v(PD)=$&vddd_half rise=1
meas tran pd_rail_peak_v max v(xdut.vdd_ctrl) from=$&t_pd_entry to=2.05e-6
let pd_rail_kick_mv = (pd_rail_peak_v - 2 * vddd_half) * 1e3
print pd_rail_peak_v pd_rail_kick_mv

* Held levels before the first wake and after power-down entry
let first_start = 0.1e-6
let first_end = 0.29e-6
let entry_start = 2.0e-6
let entry_end = 2.05e-6
meas tran vout_first max v(VOUT) from=$&first_start to=$&first_end
meas tran vout_entry max v(VOUT) from=$&entry_start to=$&entry_end
let pd_vout_mv = 1e3 * (vout_first + vout_entry + abs(vout_first - vout_entry)) / 2
meas tran comparator_first max v(xdut.comp_hv) from=$&first_start to=$&first_end
meas tran comparator_entry max v(xdut.comp_hv) from=$&entry_start to=$&entry_end
let pd_comparator_mv = 1e3 * (comparator_first + comparator_entry + abs(comparator_first - comparator_entry)) / 2
print pd_vout_mv pd_comparator_mv

* Highest logic output in both windows
let logic_max = 0
meas tran code0_first max v(CODE0) from=$&first_start to=$&first_end
meas tran code0_entry max v(CODE0) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code0_first + abs(logic_max - code0_first)) / 2
let logic_max = (logic_max + code0_entry + abs(logic_max - code0_entry)) / 2
meas tran code1_first max v(CODE1) from=$&first_start to=$&first_end
meas tran code1_entry max v(CODE1) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code1_first + abs(logic_max - code1_first)) / 2
let logic_max = (logic_max + code1_entry + abs(logic_max - code1_entry)) / 2
meas tran code2_first max v(CODE2) from=$&first_start to=$&first_end
meas tran code2_entry max v(CODE2) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code2_first + abs(logic_max - code2_first)) / 2
let logic_max = (logic_max + code2_entry + abs(logic_max - code2_entry)) / 2
meas tran code3_first max v(CODE3) from=$&first_start to=$&first_end
meas tran code3_entry max v(CODE3) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code3_first + abs(logic_max - code3_first)) / 2
let logic_max = (logic_max + code3_entry + abs(logic_max - code3_entry)) / 2
meas tran code4_first max v(CODE4) from=$&first_start to=$&first_end
meas tran code4_entry max v(CODE4) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code4_first + abs(logic_max - code4_first)) / 2
let logic_max = (logic_max + code4_entry + abs(logic_max - code4_entry)) / 2
meas tran code5_first max v(CODE5) from=$&first_start to=$&first_end
meas tran code5_entry max v(CODE5) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code5_first + abs(logic_max - code5_first)) / 2
let logic_max = (logic_max + code5_entry + abs(logic_max - code5_entry)) / 2
meas tran code6_first max v(CODE6) from=$&first_start to=$&first_end
meas tran code6_entry max v(CODE6) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code6_first + abs(logic_max - code6_first)) / 2
let logic_max = (logic_max + code6_entry + abs(logic_max - code6_entry)) / 2
meas tran code7_first max v(CODE7) from=$&first_start to=$&first_end
meas tran code7_entry max v(CODE7) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + code7_first + abs(logic_max - code7_first)) / 2
let logic_max = (logic_max + code7_entry + abs(logic_max - code7_entry)) / 2
meas tran row0_first max v(ROW0) from=$&first_start to=$&first_end
meas tran row0_entry max v(ROW0) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + row0_first + abs(logic_max - row0_first)) / 2
let logic_max = (logic_max + row0_entry + abs(logic_max - row0_entry)) / 2
meas tran row1_first max v(ROW1) from=$&first_start to=$&first_end
meas tran row1_entry max v(ROW1) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + row1_first + abs(logic_max - row1_first)) / 2
let logic_max = (logic_max + row1_entry + abs(logic_max - row1_entry)) / 2
meas tran row2_first max v(ROW2) from=$&first_start to=$&first_end
meas tran row2_entry max v(ROW2) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + row2_first + abs(logic_max - row2_first)) / 2
let logic_max = (logic_max + row2_entry + abs(logic_max - row2_entry)) / 2
meas tran row3_first max v(ROW3) from=$&first_start to=$&first_end
meas tran row3_entry max v(ROW3) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + row3_first + abs(logic_max - row3_first)) / 2
let logic_max = (logic_max + row3_entry + abs(logic_max - row3_entry)) / 2
meas tran valid_first max v(VALID) from=$&first_start to=$&first_end
meas tran valid_entry max v(VALID) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + valid_first + abs(logic_max - valid_first)) / 2
let logic_max = (logic_max + valid_entry + abs(logic_max - valid_entry)) / 2
meas tran ramp_go_first max v(RAMP_GO) from=$&first_start to=$&first_end
meas tran ramp_go_entry max v(RAMP_GO) from=$&entry_start to=$&entry_end
let logic_max = (logic_max + ramp_go_first + abs(logic_max - ramp_go_first)) / 2
let logic_max = (logic_max + ramp_go_entry + abs(logic_max - ramp_go_entry)) / 2
let pd_logic_max_mv = 1e3 * logic_max
print pd_logic_max_mv
.endc

.end
