* Dark level and code offset after delta-difference sampling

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

* keep the photodiodes dark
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

* phase times within the row
* A dark row needs only a short integration for its offset, because the
* delta-difference sample subtracts two samples of the same dark pixel. The
* track switch closes 1.4 us after the first reset's release instead of
* 19.4 us, and every later edge keeps its cycle of the controller's phase
* table at 100 ns. Setting track_start=20e-6 restores the full integration
* (make offset-full-length).
.param reset_end=0.6u track_start=2u
.param sample_end={track_start+1u} hold_start={track_start+1.1u} reset2_start={track_start+1.2u}
.param reset2_end={track_start+1.8u} track_end={track_start+2.4u} select_end={track_start+2.5u}
.param convert={track_start+2.6u} edge=1n
.csparam convert={convert}

* drive the controls from the logic rail
* Row 0 runs through the phase table up to its conversion, from 50 ohm
* sources with 1 ns edges into the level shifters.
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
* The select and samp shifters have one output, as in the macro.
Xls0 sel0s sel0 pd pdb vddl 0 vdda 0 level_up_single
Xlsr rsts rst rstb pd vddl 0 vdda 0 level_up
Xlss samps samp pd pdb vddl 0 vdda 0 level_up_single
Xlst tracks track trackb pd vddl 0 vdda 0 level_up
Xlsh holds hold holdb pd vddl 0 vdda 0 level_up

* ramp from below V0 once the dark level is read
* The ramp rests at V0 through the phases, as C2's reference until hold.
* Once the dark level is read it steps 25 mV below V0, so that a code
* offset below V0 is measured too, and rises 5 mV per 100 ns cycle from
* the cycle where the controller raises RAMP_GO. It passes V0 after 0.5 us
* and the run ends 2 us into the ramp at V0 + 75 mV, well past the dark
* level and the comparator's offset. In the macro a level below V0 gives
* code 0.
Vramp rampsrc 0 pwl(0 0.5 {convert-50n} 0.5 {convert-40n} 0.475 {convert} 0.475 {convert+3u} 0.625)
Rramp rampsrc ramp 1k

* connect the column and the sample-and-hold
Xcol pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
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

* Use the KLU solver. With the default one the factoring took half of a run
* at the slow corner, and KLU gave the same offset to 0.1 uV there.
.options klu

.control
set num_threads=1
save vout ramp compl vddl
let stop = convert + 2u
tran 5n $&stop 0 100n

* take the held level before the conversion
let t_held = convert - 50n
meas tran dark_v find v(vout) at=$&t_held
let dark = (dark_v - 0.5) * 1000
echo "dark_mv = $&dark"

* take the ramp level at the comparator's first rising edge after it has
* settled low on the step below V0
* The edge is read at the logic side of level_down, where the controller
* samples it. The code's offset is that level less V0, so it holds the dark
* level, the comparator's offset and its delay at 5 mV per cycle.
let logic_half = v(vddl)[0] / 2
let t_settled = convert + 100n
meas tran t_edge when v(compl)=$&logic_half rise=1 from=$&t_settled
meas tran ramp_edge find v(ramp) at=t_edge
let offset = (ramp_edge - 0.5) * 1000
echo "offset_mv = $&offset"
.endc
.end
