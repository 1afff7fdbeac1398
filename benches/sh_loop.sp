* Sample-and-hold loop gain in its feedback states

.include design/bias.spice
.include design/sample_hold.spice
.include design/comparator.spice
.include design/level_down.spice

* break the loop at the amplifier gate
* The returned node gn carries a replica of the gate (the size of Xin in
* sh_amp) and of the clamp drain, and 1 Tohm to gi sets its DC level
* without loading the loop above 1 kHz.
.subckt loop_state gi gn vout samp track trackb hold holdb col ramp vbn vbp vcp vddl vdda vssa
Xnet col ramp vout gn samp track trackb hold holdb vdda vssa sh_network
Xamp gi vout vssa vbp vcp vdda vssa sh_amp
Xgate vdda gn vssa vssa sg13_hv_nmos w=5u l=4u
Xclamp gn vssa vssa vssa sg13_hv_nmos w=1u l=0.45u
Rdc gn gi 1e12
Cpin vout vssa 100f
Xcmp ramp vout comp vssa vbn vbp vdda vssa comparator
Xld comp compl vddl vssa level_down
.ends loop_state

* apply the supplies and the static levels
* The column is an ideal 0.7 V source, which puts all of C1 on g while
* tracking.
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddd}
Vhi hi 0 {vdd}
Vcol col 0 0.7
Vramp rampsrc 0 0.5
Rramp rampsrc ramp 1k

* bias from the bench reference
Vpd pd 0 0
Iref 0 ibias 1u
Rref ibias 0 10meg
Xbias ibias pd hi vbn vcn vbp vcp vdda 0 bias

* unity feedback while tracking
Vg1 gi1 0 0.8
X1 gi1 gn1 vout1 hi hi 0 0 hi col ramp vbn vbp vcp vddl vdda 0 loop_state

* hold with C1 floating, output at 0.5 V and 1.8 V
Vg2 gi2 0 0.8
X2 gi2 gn2 vout2 0 0 hi hi 0 col ramp vbn vbp vcp vddl vdda 0 loop_state
Vg3 gi3 0 0.8
X3 gi3 gn3 vout3 0 0 hi hi 0 col ramp vbn vbp vcp vddl vdda 0 loop_state

* hold with C1 on the column, output at 0.5 V and 1.8 V
Vg4 gi4 0 0.8
X4 gi4 gn4 vout4 0 hi 0 hi 0 col ramp vbn vbp vcp vddl vdda 0 loop_state
Vg5 gi5 0 0.8
X5 gi5 gn5 vout5 0 hi 0 hi 0 col ramp vbn vbp vcp vddl vdda 0 loop_state

* let the floating hold nodes settle at DC
.options rshunt=1e12

.control
set num_threads=1
save gi1 gn1 vout1 gi2 gn2 vout2 gi3 gn3 vout3 gi4 gn4 vout4 gi5 gn5 vout5

* find the gate level of unity feedback
* Search in three passes (10 mV, 0.2 mV, then 10 uV), because every point solves all five copies.
dc Vg1 0.3 1.6 10m
let diff1 = v(vout1) - v(gi1)
meas dc gate_coarse_1 when diff1=0
let low_1 = gate_coarse_1 - 20m
let high_1 = gate_coarse_1 + 20m
dc Vg1 $&low_1 $&high_1 200u
let diff1 = v(vout1) - v(gi1)
meas dc gate_medium_1 when diff1=0
let low_1 = gate_medium_1 - 400u
let high_1 = gate_medium_1 + 400u
dc Vg1 $&low_1 $&high_1 10u
let diff1 = v(vout1) - v(gi1)
meas dc gate_1 when diff1=0
alter Vg1 dc = $&gate_1

* find the gate levels of the hold states
dc Vg2 0.3 1.6 10m
meas dc gate_coarse_2 when vout2=0.5 fall=1
let low_2 = gate_coarse_2 - 20m
let high_2 = gate_coarse_2 + 20m
dc Vg2 $&low_2 $&high_2 200u
meas dc gate_medium_2 when vout2=0.5 fall=1
let low_2 = gate_medium_2 - 400u
let high_2 = gate_medium_2 + 400u
dc Vg2 $&low_2 $&high_2 10u
meas dc gate_2 when vout2=0.5 fall=1
alter Vg2 dc = $&gate_2

dc Vg3 0.3 1.6 10m
meas dc gate_coarse_3 when vout3=1.8 fall=1
let low_3 = gate_coarse_3 - 20m
let high_3 = gate_coarse_3 + 20m
dc Vg3 $&low_3 $&high_3 200u
meas dc gate_medium_3 when vout3=1.8 fall=1
let low_3 = gate_medium_3 - 400u
let high_3 = gate_medium_3 + 400u
dc Vg3 $&low_3 $&high_3 10u
meas dc gate_3 when vout3=1.8 fall=1
alter Vg3 dc = $&gate_3

dc Vg4 0.3 1.6 10m
meas dc gate_coarse_4 when vout4=0.5 fall=1
let low_4 = gate_coarse_4 - 20m
let high_4 = gate_coarse_4 + 20m
dc Vg4 $&low_4 $&high_4 200u
meas dc gate_medium_4 when vout4=0.5 fall=1
let low_4 = gate_medium_4 - 400u
let high_4 = gate_medium_4 + 400u
dc Vg4 $&low_4 $&high_4 10u
meas dc gate_4 when vout4=0.5 fall=1
alter Vg4 dc = $&gate_4

dc Vg5 0.3 1.6 10m
meas dc gate_coarse_5 when vout5=1.8 fall=1
let low_5 = gate_coarse_5 - 20m
let high_5 = gate_coarse_5 + 20m
dc Vg5 $&low_5 $&high_5 200u
meas dc gate_medium_5 when vout5=1.8 fall=1
let low_5 = gate_medium_5 - 400u
let high_5 = gate_medium_5 + 400u
dc Vg5 $&low_5 $&high_5 10u
meas dc gate_5 when vout5=1.8 fall=1
alter Vg5 dc = $&gate_5

* sweep each state alone
alter @Vg1[acmag] = 1
ac dec 40 1k 10g
let t1 = -v(gn1)/v(gi1)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac unity_hz_1 when t1db=0 fall=1
meas ac phase_1 find t1ph at=$&unity_hz_1
meas ac dc_gain_db_1 find t1db at=1k
let pm_track = 180 + phase_1
echo "pm_track_deg = $&pm_track"
set margin_1 = $&pm_track
alter @Vg1[acmag] = 0

alter @Vg2[acmag] = 1
ac dec 40 1k 10g
let t2 = -v(gn2)/v(gi2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac unity_hz_2 when t2db=0 fall=1
meas ac phase_2 find t2ph at=$&unity_hz_2
meas ac dc_gain_db_2 find t2db at=1k
let pm_hold_low = 180 + phase_2
echo "pm_hold_low_deg = $&pm_hold_low"
set margin_2 = $&pm_hold_low
alter @Vg2[acmag] = 0

alter @Vg3[acmag] = 1
ac dec 40 1k 10g
let t3 = -v(gn3)/v(gi3)
let t3db = db(t3)
let t3ph = 180/pi*cph(t3)
meas ac unity_hz_3 when t3db=0 fall=1
meas ac phase_3 find t3ph at=$&unity_hz_3
meas ac dc_gain_db_3 find t3db at=1k
let pm_hold_high = 180 + phase_3
echo "pm_hold_high_deg = $&pm_hold_high"
set margin_3 = $&pm_hold_high
alter @Vg3[acmag] = 0

alter @Vg4[acmag] = 1
ac dec 40 1k 10g
let t4 = -v(gn4)/v(gi4)
let t4db = db(t4)
let t4ph = 180/pi*cph(t4)
meas ac unity_hz_4 when t4db=0 fall=1
meas ac phase_4 find t4ph at=$&unity_hz_4
meas ac dc_gain_db_4 find t4db at=1k
let pm_reference_low = 180 + phase_4
echo "pm_reference_low_deg = $&pm_reference_low"
set margin_4 = $&pm_reference_low
alter @Vg4[acmag] = 0

alter @Vg5[acmag] = 1
ac dec 40 1k 10g
let t5 = -v(gn5)/v(gi5)
let t5db = db(t5)
let t5ph = 180/pi*cph(t5)
meas ac unity_hz_5 when t5db=0 fall=1
meas ac phase_5 find t5ph at=$&unity_hz_5
meas ac dc_gain_db_5 find t5db at=1k
let pm_reference_high = 180 + phase_5
echo "pm_reference_high_deg = $&pm_reference_high"
set margin_5 = $&pm_reference_high

* report the worst margin
let pm_worst = min(min(min($margin_1, $margin_2), min($margin_3, $margin_4)), $margin_5)
echo "phase_margin_deg = $&pm_worst"
.endc
.end
