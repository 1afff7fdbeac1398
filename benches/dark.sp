* Dark-current compensation steps, range and residual

.include design/bias.spice
.include design/column.spice
.include design/sample_hold.spice
.include design/comparator.spice
.include design/level_up.spice
.include design/level_down.spice
.include design/dark_ramp.spice
.include benches/dark_pattern.spice

* apply the supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddd}

* hold power-down low
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* bias from the bench reference
Iref 0 ibias 1u
Rref ibias 0 10meg
Xbias ibias pd pdb vbn vcn vbp vcp vdda 0 bias

* phase times within a row
* The row is cut to 230 cycles after the signal and reference samples,
* since no conversion is run. The phase edges are those of benches/gain.sp.
.param reset_end=0.6u track_start=20u sample_end=21u hold_start=21.1u
.param reset2_start=21.2u reset2_end=21.8u track_end=22.4u
.param edge=1n
.param main=1
.csparam row={row}

* light the photodiode
* Rows 0, 2, 3 and 4 are lit above the compensation range, so the column
* stays above its reset level at every code. Row 1 gives the volts per nA.
.param light0=1.2n light1=0.6n light2=1.2n light3=1.2n light4=1.2n
Vlight pix0 pixlit 0
Iph0 pixlit 0 pwl(0 {light0} {row} {light0} {row+edge} {light1} {2*row} {light1} {2*row+edge} {light2}
+ {3*row} {light2} {3*row+edge} {light3} {4*row} {light3} {4*row+edge} {light4})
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
* Pixel 0 stays selected in every row, which saves the select edges.
Vsel0 sel0l 0 {vddd}
Vrst rstl 0 pwl(0 {vddd} {reset_end} {vddd} {reset_end+edge} 0
+ {reset2_start} 0 {reset2_start+edge} {vddd} {reset2_end} {vddd} {reset2_end+edge} 0
+ {row} 0 {row+edge} {vddd} {row+reset_end} {vddd} {row+reset_end+edge} 0
+ {row+reset2_start} 0 {row+reset2_start+edge} {vddd} {row+reset2_end} {vddd} {row+reset2_end+edge} 0
+ {2*row} 0 {2*row+edge} {vddd} {2*row+reset_end} {vddd} {2*row+reset_end+edge} 0
+ {2*row+reset2_start} 0 {2*row+reset2_start+edge} {vddd} {2*row+reset2_end} {vddd} {2*row+reset2_end+edge} 0
+ {3*row} 0 {3*row+edge} {vddd} {3*row+reset_end} {vddd} {3*row+reset_end+edge} 0
+ {3*row+reset2_start} 0 {3*row+reset2_start+edge} {vddd} {3*row+reset2_end} {vddd} {3*row+reset2_end+edge} 0
+ {4*row} 0 {4*row+edge} {vddd} {4*row+reset_end} {vddd} {4*row+reset_end+edge} 0
+ {4*row+reset2_start} 0 {4*row+reset2_start+edge} {vddd} {4*row+reset2_end} {vddd} {4*row+reset2_end+edge} 0)
Vsamp sampl 0 pwl(0 {vddd} {sample_end} {vddd} {sample_end+edge} 0
+ {row} 0 {row+edge} {vddd} {row+sample_end} {vddd} {row+sample_end+edge} 0
+ {2*row} 0 {2*row+edge} {vddd} {2*row+sample_end} {vddd} {2*row+sample_end+edge} 0
+ {3*row} 0 {3*row+edge} {vddd} {3*row+sample_end} {vddd} {3*row+sample_end+edge} 0
+ {4*row} 0 {4*row+edge} {vddd} {4*row+sample_end} {vddd} {4*row+sample_end+edge} 0)
Vtrack trackl 0 pwl(0 0 {track_start} 0 {track_start+edge} {vddd} {track_end} {vddd} {track_end+edge} 0
+ {row+track_start} 0 {row+track_start+edge} {vddd} {row+track_end} {vddd} {row+track_end+edge} 0
+ {2*row+track_start} 0 {2*row+track_start+edge} {vddd} {2*row+track_end} {vddd} {2*row+track_end+edge} 0
+ {3*row+track_start} 0 {3*row+track_start+edge} {vddd} {3*row+track_end} {vddd} {3*row+track_end+edge} 0
+ {4*row+track_start} 0 {4*row+track_start+edge} {vddd} {4*row+track_end} {vddd} {4*row+track_end+edge} 0)
Vhold holdl 0 pwl(0 0 {hold_start} 0 {hold_start+edge} {vddd}
+ {row} {vddd} {row+edge} 0 {row+hold_start} 0 {row+hold_start+edge} {vddd}
+ {2*row} {vddd} {2*row+edge} 0 {2*row+hold_start} 0 {2*row+hold_start+edge} {vddd}
+ {3*row} {vddd} {3*row+edge} 0 {3*row+hold_start} 0 {3*row+hold_start+edge} {vddd}
+ {4*row} {vddd} {4*row+edge} 0 {4*row+hold_start} 0 {4*row+hold_start+edge} {vddd})
Rsel0 sel0l sel0s 50
Rrst rstl rsts 50
Rsamp sampl samps 50
Rtrack trackl tracks 50
Rhold holdl holds 50
Rdarkon darkonl darkons 50
Rdarkreset darkresetl darkresets 50
Xls0 sel0s sel0 pd pdb vddl 0 vdda 0 level_up_single
Xlsr rsts rst rstb pd vddl 0 vdda 0 level_up
Xlss samps samp pd pdb vddl 0 vdda 0 level_up_single
Xlst tracks track trackb pd vddl 0 vdda 0 level_up
Xlsh holds hold holdb pd vddl 0 vdda 0 level_up
Xlsdon darkons darkon darkonb pd vddl 0 vdda 0 level_up
Xlsdrst darkresets darkreset pd pdb vddl 0 vdda 0 level_up_single

* hold the ramp at its rest level V0
Vramp rampsrc 0 0.5
Rramp rampsrc ramp 1k

* connect the column, the sample-and-hold and the dark ramp
Xcol pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst dkr vcn vbp vcp vdda 0 column
Xsh col ramp vout samp track trackb hold holdb pd vbn vcn vbp vcp vdda 0 sample_hold
Xdark darkon darkonb darkreset pd vbp vcp dkr vdda 0 dark_ramp

* stand in for the second column's selected Cdk
* Its pix is a virtual ground, so the MIM's top plate goes to VSSA.
XCDKB 0 dkb cap_cmim w=3.1u l=3.1u                     $ the pixel's Cdk
XMDKSELB dkb sel0 dkr 0 sg13_hv_nmos w=0.3u l=1u       $ the pixel's dkr select

* load the output with its pin and the comparator
Cpin vout 0 100f
Xcmp ramp vout comp pd vbn vbp vdda 0 comparator
Xld comp compl vddl 0 level_down

* let deselected pixels float at DC
.options rshunt=1e14

.control
set num_threads=1
save vout ramp dkr vdda xcol.xpix0.xcore.dk vlight#branch

* run the five rows of codes 0, 0, 1, 16 and 31
let stop = 5 * row
tran 5n $&stop 0 20n

* take the held levels before the next row
let held_at = 22.55u
let r1 = row + held_at
let r2 = 2 * row + held_at
let r3 = 3 * row + held_at
let r4 = 4 * row + held_at
meas tran held_d0_v find v(vout) at=$&held_at
meas tran held_d0_low_v find v(vout) at=$&r1
meas tran held_d1_v find v(vout) at=$&r2
meas tran held_d16_v find v(vout) at=$&r3
meas tran held_d31_v find v(vout) at=$&r4
meas tran rest_v find v(ramp) at=$&held_at
echo "light_high_a = 1.2e-9"
echo "light_low_a = 0.6e-9"
echo "held_d0_v = $&held_d0_v"
echo "held_d0_low_v = $&held_d0_low_v"
echo "held_d1_v = $&held_d1_v"
echo "held_d16_v = $&held_d16_v"
echo "held_d31_v = $&held_d31_v"
echo "rest_v = $&rest_v"

* watch dkr while the DARK = 0 row integrates
* The window starts a cycle after the pixel's reset release and ends before
* the track switch closes, because both edges kick pix, and dkr echoes the
* kick through Cdk for a few hundred ns (about 7 mV for the track edge at
* typical). The level at the signal sample shows that the echo has returned.
meas tran idle_start_v find v(dkr) at=0.7u
meas tran idle_max_v max v(dkr) from=0.7u to=19.95u
meas tran idle_min_v min v(dkr) from=0.7u to=19.95u
meas tran idle_sample_v find v(dkr) at=21u
echo "idle_start_v = $&idle_start_v"
echo "idle_max_v = $&idle_max_v"
echo "idle_min_v = $&idle_min_v"
echo "idle_sample_v = $&idle_sample_v"

* take the top of dkr in the DARK = 31 row
let top_from = 4 * row
let top_to = 5 * row
meas tran top_v max v(dkr) from=$&top_from to=$&top_to
meas tran top_vdda_v find v(vdda) at=$&r4
let pass_at = 4 * row + 21u
let select_drop = v(dkr) - v(xcol.xpix0.xcore.dk)
meas tran select_drop_v find select_drop at=$&pass_at
echo "top_v = $&top_v"
echo "top_vdda_v = $&top_vdda_v"
echo "select_drop_v = $&select_drop_v"

* light the residual row with half the range at DARK = 16
let per_na = (held_d0_v - held_d0_low_v) / 0.6
let dark_na = (held_d0_v - held_d31_v) / per_na / 2
let dark_a = dark_na * 1e-9
echo "residual_light_a = $&dark_a"
alterparam main = 0
alterparam light0 = $&dark_a
reset
let stop = row
tran 5n $&stop 0 20n
let held_at = 22.55u
meas tran light_residual_a find i(vlight) at=10u
meas tran held_residual_v find v(vout) at=$&held_at
meas tran rest_residual_v find v(ramp) at=$&held_at
echo "light_residual_a = $&light_residual_a"
echo "held_residual_v = $&held_residual_v"
echo "rest_residual_v = $&rest_residual_v"
.endc
.end
