* Fractia frame: wake-up and the first two rows

.include design/fractia.spice
.include benches/ctrl_cosim.spice

* Relax the relative tolerance for this long run, which took 33 minutes of
* CPU at 1e-4. The held levels it measures move by far less than a code.
.options reltol=1e-3

* Use the KLU solver, which took 14% less time than the default one over
* the first 10 us, with the same time points and iterations.
.options klu

* Give floating nodes a path to ground and every node 10 aF, because the
* operating point failed at the slow corner with the row selects all off.
* The 1 Tohm shunt takes under 1 pA from a pixel, 0.1% of its photocurrent.
.options rshunt=1e12 cshunt=1e-17

* Light and timing
* The light is 0.9 nA, 60% of the 1.2 V full scale on the nominal 25 fF
* feedback capacitor over 20 us. The post script takes the ideal codes over
* the controller's net integration of 198 cycles.
.param cfb_nominal=25f fraction=0.6 t_sizing=20u
.param i_light={fraction*1.2*cfb_nominal/t_sizing}
.param t_pd=1u

* Supplies
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vddd}
vvssa VSSA 0 0
vvssd VSSD 0 0

* Copies of the bench's values for the measurements
vlevel_vdd level_vdd 0 {vdd}
vlevel_vddd level_vddd 0 {vddd}
vlevel_light level_light 0 {i_light}
vlevel_carea level_carea 0 {cap_carea}

* Clock from 50 ohm with 0.5 ns edges, PD with 1 ns
* With 1 ns clock edges the fast corner took half as long again, in steps
* rejected as the clock gate switched inside the edge.
vclk clk_source 0 pulse(0 {vddd} 50n 0.5n 0.5n 49n 100n)
rclk clk_source CLK 50
vpd pd_source 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd+1n} 0)
rpd pd_source PD 50

* Reference current with 10 Mohm beside it
ibias 0 IBIAS 1u
rbias IBIAS 0 10Meg

* Ramp generator, 5 mV a cycle from 0.5 V while RAMP_GO is high, from 1 kohm
bramp_charge 0 ramp_state i = v(RAMP_GO) > {vddd/2} ? 50u : 0
cramp_state ramp_state 0 1n
sramp_reset ramp_state 0 ramp_idle 0 ramp_switch
bramp_idle ramp_idle 0 v = v(RAMP_GO) > {vddd/2} ? 0 : 1
.model ramp_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
bramp_sum ramp_out 0 v = 0.5 + v(ramp_state)
rramp ramp_out RAMP 1k

* Photodiodes, rows 0 and 1 lit
ipd0 pix0 0 {i_light}
cpd0 pix0 0 30f
ipd1 pix1 0 {i_light}
cpd1 pix1 0 30f
ipd2 pix2 0 0
cpd2 pix2 0 30f
ipd3 pix3 0 0
cpd3 pix3 0 30f
ipd4 pix4 0 0
cpd4 pix4 0 30f
ipd5 pix5 0 0
cpd5 pix5 0 30f
ipd6 pix6 0 0
cpd6 pix6 0 30f
ipd7 pix7 0 0
cpd7 pix7 0 30f
ipd8 pix8 0 0
cpd8 pix8 0 30f
ipd9 pix9 0 0
cpd9 pix9 0 30f
ipd10 pix10 0 0
cpd10 pix10 0 30f
ipd11 pix11 0 0
cpd11 pix11 0 30f
ipd12 pix12 0 0
cpd12 pix12 0 30f
ipd13 pix13 0 0
cpd13 pix13 0 30f
ipd14 pix14 0 0
cpd14 pix14 0 30f
ipd15 pix15 0 0
cpd15 pix15 0 30f

* Macro
xdut VDDA VSSA VDDD VSSD CLK PD IBIAS RAMP pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO fractia

* Loads: 100 fF on VOUT, a kit cell input on each logic output
* The load cells have a supply of their own, so that they stay out of VDDD's current.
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

* Keep ngspice's truncation tolerance of 7. With d_cosim and its bridges in
* the deck ngspice lowers it to 1 for the whole circuit, which cost 1.5 times
* the time points and 15 times the rejected steps.
set xtrtol=7

save level_vdd level_vddd level_light level_carea VOUT RAMP RAMP_GO VALID PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 xdut.track_hv xdut.rst_hv xdut.col xdut.vbn xdut.vcn xdut.vbp xdut.vcp
* End once row 1's code has settled. Limit the step to 20 ns, which moved
* no held level by more than 0.12 mV. A 50 ns limit stopped the run with a
* timestep too small at the ramp generator's reset switch.
tran 5n 103.5u 0 20n
let vdd_half = v(level_vdd)[0] / 2
let vddd_half = v(level_vddd)[0] / 2
let i_light = v(level_light)[0]
let cap_carea = v(level_carea)[0]

* Wake-up references
* VOUT's level is read 10 ns before row 0's track switch moves, so its kick
* is not counted. The column and the bias lines are read 10 ns before row 0's
* reset is released, because row 0 is held in reset through the wait and
* the column integrates after the release.
meas tran t_pd_fall when v(PD)=$&vddd_half fall=1
meas tran t_track when v(xdut.track_hv)=$&vdd_half rise=1
meas tran t_release when v(xdut.rst_hv)=$&vdd_half fall=1
let t_vout_settled = t_track - 10n
let t_col_settled = t_release - 10n
meas tran vout_settled find v(VOUT) at=$&t_vout_settled
meas tran col_settled find v(xdut.col) at=$&t_col_settled
meas tran vbn_settled find v(xdut.vbn) at=$&t_col_settled
meas tran vcn_settled find v(xdut.vcn) at=$&t_col_settled
meas tran vbp_settled find v(xdut.vbp) at=$&t_col_settled
meas tran vcp_settled find v(xdut.vcp) at=$&t_col_settled

* Find the last time step outside each band
* VOUT and the column have 2 mV bands and every bias line 1 mV. The 20 ns
* maximum step is added, so that a time is never earlier than the true
* return into the band. A node that never left its band is taken as
* settled at PD's fall.
let vout_outside = time * (abs(v(VOUT) - vout_settled) gt 2m) * (time lt t_vout_settled)
let col_outside = time * (abs(v(xdut.col) - col_settled) gt 2m) * (time lt t_col_settled)
let bias_away = (abs(v(xdut.vbn) - vbn_settled) gt 1m) + (abs(v(xdut.vcn) - vcn_settled) gt 1m)
let bias_away = bias_away + (abs(v(xdut.vbp) - vbp_settled) gt 1m) + (abs(v(xdut.vcp) - vcp_settled) gt 1m)
let bias_outside = time * (bias_away gt 0) * (time lt t_col_settled)
let pd_fall_s = t_pd_fall
let vout_leave_s = vecmax(vout_outside) + 20n
let col_leave_s = vecmax(col_outside) + 20n
let bias_leave_s = vecmax(bias_outside) + 20n
if vout_leave_s lt t_pd_fall
  let vout_leave_s = t_pd_fall
end
if col_leave_s lt t_pd_fall
  let col_leave_s = t_pd_fall
end
if bias_leave_s lt t_pd_fall
  let bias_leave_s = t_pd_fall
end

* Held levels at RAMP_GO, codes at VALID
* Vector names must differ from node names, or a let overwrites the node's waveform.
meas tran t_go0 when v(RAMP_GO)=$&vddd_half rise=1
meas tran t_go1 when v(RAMP_GO)=$&vddd_half rise=2
meas tran held0 find v(VOUT) at=$&t_go0
meas tran held1 find v(VOUT) at=$&t_go1
meas tran t_valid0 when v(VALID)=$&vddd_half rise=1
meas tran t_valid1 when v(VALID)=$&vddd_half rise=2
let t_code0 = t_valid0 + 50n
let t_code1 = t_valid1 + 50n
let row0_code = 0
let row1_code = 0
let weight = 1
let bit = 0
repeat 8
  meas tran level0 find v(CODE$&bit) at=$&t_code0
  meas tran level1 find v(CODE$&bit) at=$&t_code1
  let row0_code = row0_code + weight * (level0 gt vddd_half)
  let row1_code = row1_code + weight * (level1 gt vddd_half)
  let weight = weight * 2
  let bit = bit + 1
end

* Codes against their own held levels
* The codes against the charge over the extracted Cfb are taken by the post
* script, which reads each pixel's Cfb from the simulated netlist.
let error0_lsb = abs(row0_code + 0.5 - (held0 - 0.5) / 5m)
let error1_lsb = abs(row1_code + 0.5 - (held1 - 0.5) / 5m)
let code_error_lsb = error0_lsb
if error1_lsb gt error0_lsb
  let code_error_lsb = error1_lsb
end
let first_row_mv = abs(held0 - held1) * 1e3
print held0 held1 row0_code row1_code i_light cap_carea
print pd_fall_s vout_leave_s col_leave_s bias_leave_s
print code_error_lsb first_row_mv
.endc

.end
