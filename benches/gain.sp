* Conversion gain at 20% and 70% of full scale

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

* light the photodiodes
* Row 0 takes 20% and row 1 70% of the 1.2 V full scale, sized for a 25 fF
* Cfb (0.3 nA and 1.05 nA over 20 us). Each is lit only during its own row
* so that a deselected pix node never runs below VSSA.
Iph0 pix0 0 pwl(0 0.3n 48.4u 0.3n 48.401u 0)
Iph1 pix1 0 pwl(0 0 48.4u 0 48.401u 1.05n)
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
* Rows 0 and 1 run through the whole phase table, 48.4 us each, from 50 ohm
* sources with 1 ns edges into the level shifters.
Vsel0 sel0l 0 pwl(0 {vddd} 22.5u {vddd} 22.501u 0)
Vsel1 sel1l 0 pwl(0 0 48.4u 0 48.401u {vddd} 70.9u {vddd} 70.901u 0)
Vrst rstl 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 21.2u 0 21.201u {vddd} 22.2u {vddd} 22.201u 0 48.4u 0 48.401u {vddd} 49.4u {vddd} 49.401u 0 69.6u 0 69.601u {vddd} 70.6u {vddd} 70.601u 0)
Vsamp sampl 0 pwl(0 {vddd} 21u {vddd} 21.001u 0 48.4u 0 48.401u {vddd} 69.4u {vddd} 69.401u 0)
Vtrack trackl 0 pwl(0 0 20u 0 20.001u {vddd} 22.4u {vddd} 22.401u 0 68.4u 0 68.401u {vddd} 70.8u {vddd} 70.801u 0)
Vhold holdl 0 pwl(0 0 21.1u 0 21.101u {vddd} 48.4u {vddd} 48.401u 0 69.5u 0 69.501u {vddd})
Rsel0 sel0l sel0s 50
Rsel1 sel1l sel1s 50
Rrst rstl rsts 50
Rsamp sampl samps 50
Rtrack trackl tracks 50
Rhold holdl holds 50
* The select and samp shifters have one output, as in the macro.
Xls0 sel0s sel0 pd pdb vddl 0 vdda 0 level_up_single
Xls1 sel1s sel1 pd pdb vddl 0 vdda 0 level_up_single
Xlsr rsts rst rstb pd vddl 0 vdda 0 level_up
Xlss samps samp pd pdb vddl 0 vdda 0 level_up_single
Xlst tracks track trackb pd vddl 0 vdda 0 level_up
Xlsh holds hold holdb pd vddl 0 vdda 0 level_up

* ramp from V0 by 5 mV per 100 ns in each conversion
Vramp rampsrc 0 pwl(0 0.5 22.6u 0.5 48.2u 1.78 48.3u 0.5 71u 0.5 96.6u 1.78)
Rramp rampsrc ramp 1k

* connect the column and the sample-and-hold
Xcol pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 sel1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst vcn vbp vcp vdda 0 column
Xsh col ramp vout samp track trackb hold holdb pd vbn vcn vbp vcp vdda 0 sample_hold

* load the output with its pin and the comparator
Cpin vout 0 100f
Xcmp ramp vout comp pd vbn vbp vdda 0 comparator
Xld comp compl vddl 0 level_down

* let deselected pixels float at DC
* Every node gets 1 Tohm to ground, because deselected pixels leave pix and
* x floating and the operating point fails without it.
.options rshunt=1e12

* expose the corner's MIM area capacitance
Vcarea carea 0 {cap_carea}

.control
set num_threads=1
save vout carea
tran 5n 96.8u 0 20n

* take the held levels just before each conversion
meas tran held_20_v find v(vout) at=22.55u
meas tran held_70_v find v(vout) at=70.95u
meas tran cap_carea find v(carea) at=1u
echo "photo_20_a = 0.3e-9"
echo "photo_70_a = 1.05e-9"
echo "integration_s = 20e-6"

* check that both rows hold through their conversions
meas tran held_20_end_v find v(vout) at=48.1u
meas tran held_70_end_v find v(vout) at=96.5u
let droop_20 = (held_20_end_v - held_20_v) * 1000
let droop_70 = (held_70_end_v - held_70_v) * 1000
echo "droop_20_mv = $&droop_20"
echo "droop_70_mv = $&droop_70"
.endc
.end
