* Comparator delay against a slow ramp

.include design/bias.spice
.include design/comparator.spice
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

* cross just above V0
* Each ramp starts 50 mV below vin, which steers the pair as fully as the
* 0.5 V rest level does, and rises 5 mV per 100 ns through 1 kohm. Every
* dark code crosses near V0, where the ramp starts at 0.455 V with the pair
* at its lowest common mode.
Vinz vinz 0 0.505
Vrz rsz 0 pwl(0 0.455 1u 0.455 3u 0.555)
Rrz rsz rampz 1k
Xcz rampz vinz outz pd vbn vbp vdda 0 comparator

* cross at 0.55 V
Vinl vinl 0 0.55
Vrl rsl 0 pwl(0 0.5 1u 0.5 3u 0.6)
Rrl rsl rampl 1k
Xcl rampl vinl outl pd vbn vbp vdda 0 comparator

* cross at 1.75 V
Vinh vinh 0 1.75
Vrh rsh 0 pwl(0 1.7 1u 1.7 3u 1.8)
Rrh rsh ramph 1k
Xch ramph vinh outh pd vbn vbp vdda 0 comparator

* load with the level shifters
Xldz outz compz vddl 0 level_down
Xldl outl compl vddl 0 level_down
Xldh outh comph vddl 0 level_down

.control
set num_threads=1
save rampz outz rampl outl ramph outh vdda
tran 0.5n 3u

* find the crossings
meas tran ramp_zero_s when v(rampz)=0.505 rise=1
meas tran out_zero_s when v(outz)=v(vdda)/2 rise=1
meas tran ramp_low_s when v(rampl)=0.55 rise=1
meas tran out_low_s when v(outl)=v(vdda)/2 rise=1
meas tran ramp_high_s when v(ramph)=1.75 rise=1
meas tran out_high_s when v(outh)=v(vdda)/2 rise=1

* report the delays
let delay_zero = (out_zero_s - ramp_zero_s) * 1e9
let delay_low = (out_low_s - ramp_low_s) * 1e9
let delay_high = (out_high_s - ramp_high_s) * 1e9
let delay_worst = max(delay_zero, max(delay_low, delay_high))
echo "delay_zero_ns = $&delay_zero"
echo "delay_low_ns = $&delay_low"
echo "delay_high_ns = $&delay_high"
echo "delay_ns = $&delay_worst"
.endc
.end
