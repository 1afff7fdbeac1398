* Sample-and-hold amplifier gain and input node

.include design/bias.spice
.include design/sample_hold.spice

.options rshunt=1e12

* Supplies and bias
Vdda vdda 0 {vdd}
Iref 0 ibias 1u
Rref ibias 0 10meg
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias ibias pd pdb vbn vcn vbp vcp vdda 0 bias
Vhi hi 0 {vdd}

* Amplifier alone, for its DC transfer
Vg g1 0 0.8
Xamp1 g1 out1 pd vbp vcp vdda 0 sh_amp

* Amplifier in hold, for the charge balance on g at 1 kHz
* The 1 GH path from vout to g sets its unity-feedback level.
Vcol col 0 dc 0.7 ac 1
Vramp rampsrc 0 0.5
Rramp rampsrc ramp 1k      $ the ramp generator's output resistance
Xnet col ramp vout g 0 hi 0 hi 0 vdda 0 sh_network
Xamp g vout pd vbp vcp vdda 0 sh_amp
Cpin vout 0 100f           $ the macro's load on VOUT, as in the frame bench
Lfb vout g 1g

* Amplifier with both nodes at the trip level, for the gate-drain capacitance beside C2
Vg3 g3 0 0.75
Vo3 out3 0 dc 0.75 ac 0
Xamp3 g3 out3 pd vbp vcp vdda 0 sh_amp

.control
set num_threads=1
save g1 out1 g vout i(Vg3)

* Find the trip level, then the gate-drain capacitance there
op
let trip = v(g)
echo "trip_v = $&trip"
alter Vg3 dc = $&trip
alter Vo3 dc = $&trip
alter @Vo3[acmag] = 1
ac lin 1 1k 1k
let feedback = imag(i(Vg3)) / (2 * pi * 1k)
echo "feedback_cap = $&feedback"

* Report g and vout against the column
let gate_real = real(v(g))
let gate_imag = imag(v(g))
let out_real = real(v(vout))
let out_imag = imag(v(vout))
echo "gate_real = $&gate_real"
echo "gate_imag = $&gate_imag"
echo "out_real = $&out_real"
echo "out_imag = $&out_imag"

* Sweep the input across the output's range, then finely inside it
dc Vg 0.3 1.6 2m
meas dc input_top when v(out1)=2.2
meas dc input_bottom when v(out1)=0.2
let low = input_top - 2m
let high = input_bottom + 2m
dc Vg $&low $&high 20u
wrdata sh_dc.txt v(out1)
.endc

.end
