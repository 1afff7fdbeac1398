* Fractia power-down current

.include design/fractia.spice
.include build/ctrl/fractia_ctrl.spice

* Use the KLU solver, because the kit-cell controller gives some 16,700
* equations, whose factoring took a quarter of the wake bench's run.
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
vpd pd_source 0 {vddd}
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

.control
set num_threads=1
save level_vdd level_vddd vvdda#branch vvddd#branch VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO
tran 2n 3u 0 5n
let vdd_half = v(level_vdd)[0] / 2
let vddd_half = v(level_vddd)[0] / 2

* Average supply currents over the last microsecond, the bench reference excluded
let vdda_current_na = -i(vvdda) * 1e9
let vddd_current_na = -i(vvddd) * 1e9
meas tran vdda_na avg vdda_current_na from=2u to=3u
meas tran vddd_na avg vddd_current_na from=2u to=3u
let supply_na = vdda_na + vddd_na
print supply_na

* Check that every output sits at its power-down level
let vout_level_mv = abs(v(VOUT)) * 1e3
meas tran vout_mv max vout_level_mv from=2u to=3u
let outputs_high = 0
meas tran max_code0 max v(CODE0) from=2u to=3u
let outputs_high = outputs_high + (max_code0 gt 0.1)
meas tran max_code1 max v(CODE1) from=2u to=3u
let outputs_high = outputs_high + (max_code1 gt 0.1)
meas tran max_code2 max v(CODE2) from=2u to=3u
let outputs_high = outputs_high + (max_code2 gt 0.1)
meas tran max_code3 max v(CODE3) from=2u to=3u
let outputs_high = outputs_high + (max_code3 gt 0.1)
meas tran max_code4 max v(CODE4) from=2u to=3u
let outputs_high = outputs_high + (max_code4 gt 0.1)
meas tran max_code5 max v(CODE5) from=2u to=3u
let outputs_high = outputs_high + (max_code5 gt 0.1)
meas tran max_code6 max v(CODE6) from=2u to=3u
let outputs_high = outputs_high + (max_code6 gt 0.1)
meas tran max_code7 max v(CODE7) from=2u to=3u
let outputs_high = outputs_high + (max_code7 gt 0.1)
meas tran max_row0 max v(ROW0) from=2u to=3u
let outputs_high = outputs_high + (max_row0 gt 0.1)
meas tran max_row1 max v(ROW1) from=2u to=3u
let outputs_high = outputs_high + (max_row1 gt 0.1)
meas tran max_row2 max v(ROW2) from=2u to=3u
let outputs_high = outputs_high + (max_row2 gt 0.1)
meas tran max_row3 max v(ROW3) from=2u to=3u
let outputs_high = outputs_high + (max_row3 gt 0.1)
meas tran max_valid max v(VALID) from=2u to=3u
let outputs_high = outputs_high + (max_valid gt 0.1)
meas tran max_ramp_go max v(RAMP_GO) from=2u to=3u
let outputs_high = outputs_high + (max_ramp_go gt 0.1)
print outputs_high
.endc

.end
