* Missing reference: the chain with IBIAS open through one row

.include design/bias.spice
.include design/bias_check.spice
.include design/column.spice
.include design/sample_hold.spice
.include design/comparator.spice
.include design/level_up.spice
.include design/level_down.spice

* apply the supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddd}

* hold power-down low
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* leave the reference open
* Only the bench's 10 Mohm stays on the pin.
Rref ibias 0 10meg
Xbias ibias pd pdb vbn vcn vbp vcp vdda 0 bias
Xcheck vbn pd col pd_chain vdda 0 bias_check

* check a second detector with the reference present
Iok 0 ibias_ok 1u
Rok ibias_ok 0 10meg
Xbias_ok ibias_ok pd pdb vbn_ok vcn_ok vbp_ok vcp_ok vdda 0 bias
Xcheck_ok vbn_ok pd col_ok pd_chain_ok vdda 0 bias_check
Ccol_ok col_ok 0 100f

* phase times within a row
.param reset_end=0.6u track_start=20u sample_end=21u hold_start=21.1u
.param reset2_start=21.2u reset2_end=21.8u track_end=22.4u select_end=22.5u convert=22.6u
.param row_end=48.4u edge=1n

* light pixel 0 at 70% of full scale
Iph0 pix0 0 1.05n
Cpd0 pix0 0 30f
Cpd1 pix1 0 30f
Cpd2 pix2 0 30f
Cpd3 pix3 0 30f
Cpd4 pix4 0 30f
Cpd5 pix5 0 30f
Cpd6 pix6 0 30f
Cpd7 pix7 0 30f
Cpd8 pix8 0 30f
Cpd9 pix9 0 30f
Cpd10 pix10 0 30f
Cpd11 pix11 0 30f
Cpd12 pix12 0 30f
Cpd13 pix13 0 30f
Cpd14 pix14 0 30f
Cpd15 pix15 0 30f

* drive the controls from the logic rail
Vsel0 sel0l 0 pwl(0 {vddd} {select_end} {vddd} {select_end+edge} 0)
Vrst rstl 0 pwl(0 {vddd} {reset_end} {vddd} {reset_end+edge} 0
+ {reset2_start} 0 {reset2_start+edge} {vddd} {reset2_end} {vddd} {reset2_end+edge} 0)
Vsamp sampl 0 pwl(0 {vddd} {sample_end} {vddd} {sample_end+edge} 0)
Vtrack trackl 0 pwl(0 0 {track_start} 0 {track_start+edge} {vddd} {track_end} {vddd} {track_end+edge} 0)
Vhold holdl 0 pwl(0 0 {hold_start} 0 {hold_start+edge} {vddd})
Rsel0 sel0l sel0s 50
Rrst rstl rsts 50
Rsamp sampl samps 50
Rtrack trackl tracks 50
Rhold holdl holds 50
Xls0 sel0s sel0 pd pdb vddl 0 vdda 0 level_up_single
Xlsr rsts rst rstb pd vddl 0 vdda 0 level_up
Xlss samps samp pd pdb vddl 0 vdda 0 level_up_single
Xlst tracks track trackb pd vddl 0 vdda 0 level_up
Xlsh holds hold holdb pd vddl 0 vdda 0 level_up

* ramp from V0 by 5 mV per 100 ns in the conversion
Vramp rampsrc 0 pwl(0 0.5 {convert} 0.5 {row_end-0.2u} 1.78)
Rramp rampsrc ramp 1k

* connect the chain
Xcol pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst 0 vcn vbp vcp vdda 0 column
Xsh col ramp vout samp track trackb hold holdb pd_chain vbn vcn vbp vcp vdda 0 sample_hold
Cpin vout 0 100f
Xcmp ramp vout comp pd_chain vbn vbp vdda 0 comparator
Xld comp compl vddl 0 level_down

* let deselected pixels float at DC
.options rshunt=1e12

.control
set num_threads=1
save vout col compl vddl xcheck.missing xcheck_ok.missing
tran 5n 48.4u 0 20n

* take the settled levels in integration and in conversion
* Each control edge kicks VOUT and the column for a few ns before the clamps
* pull them back, so the windows leave out the phases around the samples.
let vout_size = abs(v(vout))
let col_size = abs(v(col))
meas tran vout_integrate max vout_size from=1u to=19.9u
meas tran vout_convert max vout_size from=22.7u to=48.4u
meas tran col_integrate max col_size from=1u to=19.9u
meas tran col_convert max col_size from=22.7u to=48.4u
meas tran comp_peak max v(compl) from=22.6u to=48.4u
meas tran flag_missing min v(xcheck.missing) from=1u to=48.4u
meas tran flag_present max v(xcheck_ok.missing) from=1u to=48.4u

* report them in mV
let vout_mv = max(vout_integrate, vout_convert) * 1000
let col_mv = max(col_integrate, col_convert) * 1000
let comp_mv = comp_peak * 1000
let flag_present_mv = flag_present * 1000
echo "vout_mv = $&vout_mv"
echo "col_mv = $&col_mv"
echo "comp_mv = $&comp_mv"
echo "flag_missing_v = $&flag_missing"
echo "flag_present_mv = $&flag_present_mv"
.endc
.end
