* Comparator trip point against a slow ramp

.include design/bias.spice
.include design/comparator.spice
.include design/level_down.spice

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddd}

* power-down low
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* bias from the bench reference
Iref 0 ibias 1u
Rref ibias 0 10meg
Xbias ibias pd pdb vbn vcn vbp vcp vdda 0 bias

* held level just above V0
* The ramp starts 50 mV below the held level and rises 5 mV per 100 ns
* through 1 kohm, as the macro's ramp does. Every dark code crosses here,
* with the input pair at its lowest common mode.
Vinz vinz 0 0.505
Vrz rsz 0 pwl(0 0.455 1u 0.455 3u 0.555)
Rrz rsz rampz 1k
Xcz rampz vinz outz pd vbn vbp vdda 0 comparator

* held level at 0.55 V
Vinl vinl 0 0.55
Vrl rsl 0 pwl(0 0.5 1u 0.5 3u 0.6)
Rrl rsl rampl 1k
Xcl rampl vinl outl pd vbn vbp vdda 0 comparator

* held level at 1.75 V
Vinh vinh 0 1.75
Vrh rsh 0 pwl(0 1.7 1u 1.7 3u 1.8)
Rrh rsh ramph 1k
Xch ramph vinh outh pd vbn vbp vdda 0 comparator

* level shifters as the load
Xldz outz compz vddl 0 level_down
Xldl outl compl vddl 0 level_down
Xldh outh comph vddl 0 level_down

.control
set num_threads=1
save rsz outz rsl outl rsh outh vdda
tran 0.5n 3u 0 2n

* Read the ramp at its source, because the pin carries the comparator's kick
* at the very edge that is timed.
meas tran ramp_zero_v find v(rsz) when v(outz)=v(vdda)/2 rise=1
meas tran ramp_low_v find v(rsl) when v(outl)=v(vdda)/2 rise=1
meas tran ramp_high_v find v(rsh) when v(outh)=v(vdda)/2 rise=1

* trip points, each judged
let trip_zero = (ramp_zero_v - 0.505) * 1e3
let trip_low = (ramp_low_v - 0.55) * 1e3
let trip_high = (ramp_high_v - 1.75) * 1e3
echo "trip_mv = $&trip_zero"
echo "trip_mv = $&trip_low"
echo "trip_mv = $&trip_high"
.endc
.end
