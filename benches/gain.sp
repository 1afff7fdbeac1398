* Conversion gain at 20% and 70% of full scale, and the dark level

.include design/bias.spice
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

* bias from the bench reference
Iref 0 ibias 1u
Rref ibias 0 10meg
Xbias ibias pd pdb vbn vcn vbp vcp vdda 0 bias

* phase times within a row
* These are the cycles of the controller's phase table at 100 ns. A row is
* 484 cycles, and every edge below falls on the cycle that the controller
* registers.
.param row=48.4u reset_end=0.6u track_start=20u sample_end=21u hold_start=21.1u
.param reset2_start=21.2u reset2_end=21.8u track_end=22.4u select_end=22.5u convert=22.6u
.param edge=1n
.csparam row={row} convert={convert}

* light the photodiodes
* Row 0 takes about 20% and row 1 about 70% of the 1.2 V full scale on a
* 25 fF Cfb (0.3 nA and 1.05 nA), and row 2 stays dark. Each is lit
* only during its own row so that a deselected pix node never runs below
* VSSA.
Iph0 pix0 0 pwl(0 0.3n {row} 0.3n {row+edge} 0)
Iph1 pix1 0 pwl(0 0 {row} 0 {row+edge} 1.05n {2*row} 1.05n {2*row+edge} 0)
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
* Rows 0, 1 and 2 run through the phase table from 50 ohm sources with 1 ns
* edges into the level shifters. Row 2 ends at its conversion.
Vsel0 sel0l 0 pwl(0 {vddd} {select_end} {vddd} {select_end+edge} 0)
Vsel1 sel1l 0 pwl(0 0 {row} 0 {row+edge} {vddd} {row+select_end} {vddd} {row+select_end+edge} 0)
Vsel2 sel2l 0 pwl(0 0 {2*row} 0 {2*row+edge} {vddd} {2*row+select_end} {vddd} {2*row+select_end+edge} 0)
Vrst rstl 0 pwl(0 {vddd} {reset_end} {vddd} {reset_end+edge} 0
+ {reset2_start} 0 {reset2_start+edge} {vddd} {reset2_end} {vddd} {reset2_end+edge} 0
+ {row} 0 {row+edge} {vddd} {row+reset_end} {vddd} {row+reset_end+edge} 0
+ {row+reset2_start} 0 {row+reset2_start+edge} {vddd} {row+reset2_end} {vddd} {row+reset2_end+edge} 0
+ {2*row} 0 {2*row+edge} {vddd} {2*row+reset_end} {vddd} {2*row+reset_end+edge} 0
+ {2*row+reset2_start} 0 {2*row+reset2_start+edge} {vddd} {2*row+reset2_end} {vddd} {2*row+reset2_end+edge} 0)
Vsamp sampl 0 pwl(0 {vddd} {sample_end} {vddd} {sample_end+edge} 0
+ {row} 0 {row+edge} {vddd} {row+sample_end} {vddd} {row+sample_end+edge} 0
+ {2*row} 0 {2*row+edge} {vddd} {2*row+sample_end} {vddd} {2*row+sample_end+edge} 0)
Vtrack trackl 0 pwl(0 0 {track_start} 0 {track_start+edge} {vddd} {track_end} {vddd} {track_end+edge} 0
+ {row+track_start} 0 {row+track_start+edge} {vddd} {row+track_end} {vddd} {row+track_end+edge} 0
+ {2*row+track_start} 0 {2*row+track_start+edge} {vddd} {2*row+track_end} {vddd} {2*row+track_end+edge} 0)
Vhold holdl 0 pwl(0 0 {hold_start} 0 {hold_start+edge} {vddd}
+ {row} {vddd} {row+edge} 0 {row+hold_start} 0 {row+hold_start+edge} {vddd}
+ {2*row} {vddd} {2*row+edge} 0 {2*row+hold_start} 0 {2*row+hold_start+edge} {vddd})
Rsel0 sel0l sel0s 50
Rsel1 sel1l sel1s 50
Rsel2 sel2l sel2s 50
Rrst rstl rsts 50
Rsamp sampl samps 50
Rtrack trackl tracks 50
Rhold holdl holds 50
* The select and samp shifters have one output, as in the macro.
Xls0 sel0s sel0 pd pdb vddl 0 vdda 0 level_up_single
Xls1 sel1s sel1 pd pdb vddl 0 vdda 0 level_up_single
Xls2 sel2s sel2 pd pdb vddl 0 vdda 0 level_up_single
Xlsr rsts rst rstb pd vddl 0 vdda 0 level_up
Xlss samps samp pd pdb vddl 0 vdda 0 level_up_single
Xlst tracks track trackb pd vddl 0 vdda 0 level_up
Xlsh holds hold holdb pd vddl 0 vdda 0 level_up

* ramp from V0 by 5 mV per 100 ns in the conversions of rows 0 and 1
Vramp rampsrc 0 pwl(0 0.5 {convert} 0.5 {row-0.2u} 1.78 {row-0.1u} 0.5
+ {row+convert} 0.5 {2*row-0.2u} 1.78 {2*row-0.1u} 0.5)
Rramp rampsrc ramp 1k

* connect the column and the sample-and-hold
Xcol pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 sel1 sel2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst 0 vcn vbp vcp vdda 0 column
Xsh col ramp vout samp track trackb hold holdb pd vbn vcn vbp vcp vdda 0 sample_hold

* load the output with its pin and the comparator
Cpin vout 0 100f
Xcmp ramp vout comp pd vbn vbp vdda 0 comparator
Xld comp compl vddl 0 level_down

* let deselected pixels float at DC
* Every node gets 100 Tohm to ground, because deselected pixels leave pix
* and x floating and the operating point fails without it. At 1 Tohm the
* shunt drained the floating g in hold, which raised the held level by
* about 0.9 mV over a conversion, and it raised the dark level by about 2 mV.
.options rshunt=1e14

* expose the corner's MIM area capacitance
Vcarea carea 0 {cap_carea}

.control
set num_threads=1
save vout ramp carea
tran 5n 119.4u 0 20n

* take the held levels just before each conversion
meas tran held_20_v find v(vout) at=22.55u
meas tran held_70_v find v(vout) at=70.95u
meas tran cap_carea find v(carea) at=1u
echo "photo_20_a = 0.3e-9"
echo "photo_70_a = 1.05e-9"

* check that both rows hold through their conversions
* The change runs from RAMP_GO to the last conversion cycle, and the worse
* of the two rows is kept with its sign.
let last = convert + 255 * 100n
meas tran go_20_v find v(vout) at=$&convert
meas tran end_20_v find v(vout) at=$&last
let go_70 = row + convert
let last_70 = row + last
meas tran go_70_v find v(vout) at=$&go_70
meas tran end_70_v find v(vout) at=$&last_70
let droop_20 = (end_20_v - go_20_v) * 1000
let droop_70 = (end_70_v - go_70_v) * 1000
let droop = droop_20
if abs(droop_70) gt abs(droop_20)
  let droop = droop_70
end
echo "droop_20_mv = $&droop_20"
echo "droop_70_mv = $&droop_70"
echo "droop_mv = $&droop"

* take the dark level against the ramp's rest level at the pin
meas tran held_dark_v find v(vout) at=119.35u
meas tran rest_v find v(ramp) at=119.35u
let dark = (held_dark_v - rest_v) * 1000
echo "dark_mv = $&dark"
.endc
.end
