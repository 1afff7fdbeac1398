* Fractia frame: wake-up and the first two rows

.include benches/macro_bench.spice

* Copies of the bench's values for the measurements
vlevel_light level_light 0 {i_light}
vlevel_carea level_carea 0 {cap_carea}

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
